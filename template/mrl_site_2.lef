# ------------------------------------------------------------------------
# mrl_site_2.lef    double-height site of the template
# ------------------------------------------------------------------------
VERSION 5.7 ;
SITE mrl_site_2
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 6.72 ;
END mrl_site_2
END LIBRARY
