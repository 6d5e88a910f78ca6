# ------------------------------------------------------------------------
# mrl_site.lef    single-height site of the template
# ------------------------------------------------------------------------
VERSION 5.7 ;
SITE mrl_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.36 ;
END mrl_site
END LIBRARY
