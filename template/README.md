# mosretainlatch template

The template sets the site, rails, routing tracks, wells and device windows that every mosretainlatch
cell shares. Its numbers are kept in `template/mrl.tcl`, and every cell script reads them through the
drawing procedures in `magic/mrl.tcl`. This datasheet derives each number from the kit's rules by name.
All dimensions are in um.

`tclsh template/check.tcl` recomputes each clearance below from `template/mrl.tcl` and compares it with
the kit's rule values. Each clearance names its check in brackets, for example [track-vss].

## 1. Template numbers

The template's own numbers are listed below. The kit's rule values that the drawing procedures copy are
listed in section 10.

| number | value | meaning | section |
|---|---|---|---|
| `site_w` | 0.48 | site width | 2 |
| `site_h` | 3.36 | site height | 2 |
| `rail_w` | 0.44 | VSS and VDD rail width | 2 |
| `m1_offset` | 0.21 | Metal1 track offset | 3 |
| `m1_pitch` | 0.42 | Metal1 track pitch | 3 |
| `m2_offset` | 0.24 | Metal2 track offset | 4 |
| `m2_pitch` | 0.48 | Metal2 track pitch | 4 |
| `vddc_y` | 2.73 | VDDC band centre | 5 |
| `vddc_w` | 0.22 | VDDC band width | 5 |
| `n_lo` | 0.30 | NMOS window bottom | 6 |
| `n_hi` | 1.23 | NMOS window top | 6 |
| `p_lo` | 2.13 | PMOS window bottom | 6 |
| `p_hi` | 3.06 | PMOS window top | 6 |
| `gate_n_y` | 1.47 | lower poly contact track | 6 |
| `gate_p_y` | 1.89 | upper poly contact track | 6 |
| `dc_lo` | 0.45 | lowest drain contact | 6 |
| `dc_hi` | 2.91 | highest drain contact | 6 |
| `well_y` | 1.68 | NWell and pSD edge | 6, 7 |
| `nwell_over` | 0.31 | NWell past the top edge | 7 |
| `site2_h` | 6.72 | double-height site height | 9 |
| `p2_lo` | 1.99 | double-height PMOS window bottom | 9 |
| `p2_hi` | 4.73 | double-height PMOS window top | 9 |
| `sc2_lo` | 3.81 | lowest source contact above the VDD rail | 9 |

## 2. Site and rails

The single-height site `mrl_site` is 0.48 x 3.36 (`site_w`, `site_h`) and is defined in
`template/mrl_site.lef`. Its width is one Metal2 pitch, and its height is eight Metal1 pitches of 0.42.

The VSS and VDD rails are Metal1, 0.44 wide (`rail_w`), centred on the bottom and top edges and drawn
over the full width. Their inner edges are at y = 0.22 and y = 3.14. The width of 0.44 is that of the
kit's own cells (`sg13g2_inv_1` has VSS at y = -0.22 to 0.22). A 0.44 rail carries 0.44 mA by JMAXM1
(1 mA/um).

A rail is wider than 0.30, so a Metal1 line that runs beside it for more than 1.0 um must keep M1.e
(0.22) rather than M1.b. A shape that meets the rail end-on, or runs beside it for 1.0 um or less, keeps
M1.b (0.18).

## 3. Metal1 tracks

Metal1 tracks run horizontally at a pitch of 0.42 (`m1_pitch`) and an offset of 0.21 (`m1_offset`). The
pitch is the Metal1 pitch of the kit's technology LEF. The tracks lie at y = 0.21 + 0.42k for k = 0 to 7,
that is at 0.21, 0.63, 1.05, 1.47, 1.89, 2.31, 2.73 and 3.15. The flip y -> 3.36 - y maps track k onto
track 7 - k, so N and FS rows share one track grid.

A wire on a track spans y ± 0.08. The outer tracks are judged against the rails as follows.

| track y | wire span | against the rail | usable | check |
|---|---|---|---|---|
| 0.21 | 0.13 to 0.29 | overlaps VSS, which ends at 0.22 | no | |
| 0.63 | 0.55 to 0.71 | 0.55 - 0.22 = 0.33, M1.e 0.22 | yes | [track-vss] |
| 2.73 | 2.65 to 2.81 | 3.14 - 2.81 = 0.33, M1.e 0.22 | yes | [track-vdd] |
| 3.15 | 3.07 to 3.23 | overlaps VDD, which starts at 3.14 | no | |

Six tracks are therefore usable, from y = 0.63 to 2.73. With an offset of 0, as discussed in finding R-8
of "mosretainlatch: design review of the plan", the outer tracks would lie at 0.42 and 2.94, and a wire on
them would be 0.42 - 0.08 - 0.22 = 0.12 from a rail, under M1.b.

A Via1 whose Metal1 pad takes its V1.c1 end cap across the track reaches 0.095 + 0.05 = 0.145 from the
track. A wire (M1.a) on the next track reaches 0.08, so the space is 0.42 - 0.145 - 0.08 = 0.195, which
keeps M1.b (0.18) [m1-pitch]. Two such pads on neighbouring tracks at the same x would leave
0.42 - 0.29 = 0.13, under M1.b, so one of them must take its end cap along the track.

## 4. Metal2 tracks

Metal2 tracks run vertically at a pitch of 0.48 (`m2_pitch`) and an offset of 0.24 (`m2_offset`), at
x = 0.24 + 0.48k, which puts one track on the centre of each site. The pitch is the Metal2 pitch of the
kit's technology LEF. The flip x -> W - x of a cell n sites wide (W = 0.48n) maps 0.24 + 0.48k onto
0.24 + 0.48(n - 1 - k), so flipped cells keep the grid.

A Metal2 pad with its Mn.c1 end cap across the track reaches 0.095 + 0.05 = 0.145, and a wire (Mn.a) on
the next track reaches 0.10. The space is 0.48 - 0.145 - 0.10 = 0.235, which keeps Mn.b (0.21)
[m2-pitch]. Two such pads on neighbouring tracks at the same y would leave 0.48 - 0.29 = 0.19, under
Mn.b, so one of them must take its end cap along the track.

## 5. VDDC band

The VDDC band is a horizontal Metal2 band over the full width of every row cell. It is centred on the
Metal1 track at y = 2.73 (`vddc_y`) and is 0.22 wide (`vddc_w`), so it spans y = 2.62 to 2.84.

The width is bounded by these rules:
- It is at least Mn.a (0.20) [band-width].
- A Via1 across the band keeps Mn.c, because (0.22 - 0.19) / 2 = 0.015 is above 0.005 [band-via]. Along
  the band the pad runs on without an end, so Mn.c1 holds there. Mn.c alone needs a band of 0.20.
- It is at most 0.39 [band-narrow]. The band runs beside Metal2 wires for more than 1.0 um. Up to 0.39
  wide it keeps Mn.b (0.21) to them, and a wider band needs Mn.e (0.24).
- A band 0.20 to 0.30 wide is rated 0.6 mA (IMAXM2). A wider band is rated by JMAXM2 at 2 mA/um, which
  gives 0.78 mA at 0.39. Within 0.20 to 0.30 the width does not change the rating.
- A Metal2 wire on the track below, at y = 2.31, spans 2.31 ± 0.10, as does a Via1's Metal2 pad with Mn.c
  across it. The space (2.73 - w/2) - 2.41 keeps Mn.b (0.21) only for a width w up to 0.22, and at
  w = 0.22 it is 2.62 - 2.41 = 0.21 [band-m2]. A band of 0.30 would leave 0.17 and close the track at
  y = 2.31 to Metal2 for no gain in current, because the rating is the same from 0.20 to 0.30.

A Via1 under VDDC must clear the VDD rail [vddc-via], which is the subject of finding R-8 of the design
review:
- A Via1 at y = 2.73 has its cut from 2.635 to 2.825. Its Metal1 pad takes the V1.c1 end cap towards the
  rail, as in `mrl_tap_1`, whose Metal1 runs vertically into the via. The pad reaches
  2.73 + 0.095 + 0.05 = 2.875. The VDD rail's edge is at 3.14, so the space is 3.14 - 2.875 = 0.265,
  which keeps M1.b (0.18).
- With V1.c (0.01) towards the rail instead, the pad reaches 2.835 and the space is 0.305.
- The pad runs beside the rail for at most 0.29, under the 1.0 um of M1.e, so M1.b applies and not M1.e.
- At y = 2.94 the pad would reach 2.94 + 0.145 = 3.085 with the end cap, 0.055 from the rail, or
  2.94 + 0.105 = 3.045 with V1.c, 0.095 from the rail (the figure given in R-8). Both are under M1.b.
- The highest legal centre is 3.14 - 0.18 - 0.145 = 2.815, and the highest track under it is 2.73.

Two rows mirrored about the VDD rail place their bands at y = 2.73 and 3.36 + 0.63 = 3.99, which leaves
the bands 3.88 - 2.84 = 1.04 apart.

## 6. Device windows and the well edge

NMOS Activ lies within y = 0.30 to 1.23 (`n_lo`, `n_hi`), and PMOS Activ within 2.13 to 3.06 (`p_lo`,
`p_hi`). The NWell and the pSD band share one edge at y = 1.68 (`well_y`).

Poly contacts are placed on the two Metal1 tracks between the device rows, at y = 1.47 and 1.89
(`gate_n_y`, `gate_p_y`). A poly contact on a track at y has its Cont at y ± 0.08, its GatPoly pad at
y ± 0.15 (Cnt.d) and its Metal1 at y ± 0.08 (M1.c). Its M1.c1 end caps run along the track, as
`mrl::pcont ... h` draws them.

The NMOS window top is set by the contact on y = 1.47:
- Cnt.e gives 1.47 - 0.08 - 0.14 = 1.25 [gate-n-cont].
- Gat.d gives 1.47 - 0.15 - 0.07 = 1.25 [gate-n-poly].
- M1.b to a drain contact's Metal1 below it gives 1.23 [gate-n-m1]. The poly contact's Metal1 starts at
  1.39, so the drain's Metal1 ends at 1.39 - 0.18 = 1.21, its Cont at 1.21 - 0.05 = 1.16 (M1.c1), and its
  Activ at 1.16 + 0.07 = 1.23 (Cnt.c).
- The least of these, 1.23, is `n_hi`.

The PMOS window bottom is the mirror image about 1.68, set by the contact on y = 1.89:
- Cnt.e gives 1.89 + 0.08 + 0.14 = 2.11 [gate-p-cont], and Gat.d gives 1.89 + 0.15 + 0.07 = 2.11
  [gate-p-poly].
- M1.b gives 1.97 + 0.18 = 2.15 for the drain's Metal1, 2.20 for its Cont and 2.13 for its Activ
  [gate-p-m1].
- The greatest of these, 2.13, is `p_lo`.

Two gate-track contacts in one column would leave their GatPoly pads 1.74 - 1.62 = 0.12 apart, under
Gat.b, so they are placed in different columns. Their Metal1 keeps 1.81 - 1.55 = 0.26, above M1.b.

The well and pSD edge is bounded by these rules:
- The NWell lies at least NW.d above the NMOS window, 1.23 + 0.31 = 1.54 [n-nwell], and at least NW.c
  below the PMOS window, 2.13 - 0.31 = 1.82 [p-nwell].
- The pSD edge lies at least pSD.j above the NFET gates, whose edge is the window top, giving
  1.23 + 0.30 = 1.53 [n-psd]. It lies at least pSD.i below the PFET gates, giving 2.13 - 0.30 = 1.83
  [p-psd]. pSD.c and pSD.d (0.18) are weaker.
- The edge at 1.68 = 3.36 / 2 lies 0.45 from each window and leaves 0.14 spare on each side of both
  ranges.

The PMOS window top of 3.06 follows from the pSD band, which ends at the top edge. pSD.i puts the PFET
gates' top at most 3.36 - 0.30 = 3.06 [p-top-psd]. Rows mirrored about the VDD rail merge their bands and
enclose more, but a row at the top of the core has only its own band.

No rule sets the NMOS window bottom of 0.30 exactly. It mirrors `p_hi` about the well edge, so both
windows are 0.93 tall, and it lies within the range that the rules leave:
- It must be at least 0.27, so that the GatPoly end caps (Gat.c) of two rows mirrored about the VSS rail
  keep Gat.b. At 0.30 they are 2 x (0.30 - 0.18) = 0.24 apart, above 0.18 [n-gates-vss]. The same holds
  about the VDD rail, with 2 x (3.36 - 3.06 - 0.18) = 0.24 [p-gates-vdd].
- It must be at most 0.38, so that a drain contact at `dc_lo` lies in Activ by Cnt.c. At 0.30 the
  enclosure is 0.45 - 0.30 = 0.15, above 0.07 [n-drain-window]. The same holds at the top, with
  3.06 - 2.91 = 0.15 [p-drain-window].

The Cont area of a drain lies within `dc_lo` (0.45) and `dc_hi` (2.91), so that its Metal1, with the
M1.c1 end cap, clears the rails by M1.b:
- The lower bound is 0.22 + 0.18 + 0.05 = 0.45 [drain-vss].
- The upper bound is 3.14 - 0.18 - 0.05 = 2.91 [drain-vdd].
- The column meets the rail end-on, so M1.b applies. A Metal1 line that runs beside a rail for more than
  1.0 um keeps M1.e (0.22) and stays on the tracks, which keep 0.33.

Sources run their contacts to the Activ edge and join their rail on Metal1.

## 7. NWell and pSD band

The NWell runs from y = 1.68 up over the full width and reaches 0.31 past the top edge (`nwell_over`),
to 3.67. The value 0.31 is half of NW.a. Two rows mirrored about the VDD rail overlap their wells from
3.05 to 3.67, which is 0.62 tall, so the overlap is a legal NWell by itself [nwell-pair]. The two wells
merge into one from 1.68 to 5.04. The PMOS window top keeps NW.c to the NWell's top with
3.67 - 3.06 = 0.61, above 0.31 [p-top-nwell], which also holds in a row with no row above it.

The pSD band runs from 1.68 to the top edge over the full width. Every cell draws the same band and
nothing past its frame, so cells abut in any flip with no pSD notch, and mirrored rows join their bands
into one from 1.68 to 5.04.

Magic derives pSD from diffusion and grows it around each P+ diffusion, so its edges would move from
cell to cell. `magic/implants.py` replaces it in the GDS with the band, less the holes over NWell ties
and plus the islands over substrate ties that a cell script records. It writes nothing when the new pSD
would change a diffusion's type, that is when a P+ Activ would lose its pSD or an N+ Activ would gain it.

## 8. Tap cell

`mrl_tap_1` ties the NWell to VDDC and the substrate to VSS. It is 3 sites wide (1.44), and both ties
are placed at x = 0.72, on the centre site's Metal2 track. Each tie's Activ is 0.30 wide, from
x = 0.57 to 0.87.

The substrate tie is drawn as follows:
- Its P+ Activ runs from y = 0.30 to 1.00, with its Metal1 down to the VSS rail.
- A pSD island extends 0.03 around it (pSD.c1). The island is 0.36 x 0.76, wider than pSD.a, and its
  area of 0.27 um² keeps pSD.k (0.25 um²).
- The tie lies 1.68 - 1.00 = 0.68 from the NWell, which keeps NW.f (0.24).

The NWell tie is drawn as follows:
- Its N+ Activ runs from 1.92 to 2.95, where 1.92 = 1.68 + 0.24 (NW.e).
- Its Metal1 (1.94 to 2.93) carries a Via1 at y = 2.73 onto VDDC and keeps 3.14 - 2.93 = 0.21 to the
  rail, above M1.b.
- The pSD band keeps pSD.d1 (0.03) from it, leaving a notch from x = 0.54 to 0.90, up to y = 2.98.

The tie is placed in a notch rather than a hole. A hole 0.03 around the tie would start at
1.92 - 0.03 = 1.89 and leave pSD from 1.68 to 1.89, which is 0.21 tall and under pSD.a (0.31). The hole
therefore runs down to the band's edge at 1.68, which makes a notch 0.36 wide that keeps pSD.b (0.31).
Above it the band keeps 3.36 - 2.98 = 0.38, above pSD.a.

The notch sets the cell's width of 3 sites:
- The band beside the notch must keep pSD.a within the cell, which needs 0.31 + 0.36 + 0.31 = 0.98.
- On 2 sites (0.96), with the tie centred at 0.48, the pSD beside the notch is 0.48 - 0.18 = 0.30 on each
  side, under pSD.a. With the tie on a Metal2 track (x = 0.24 or 0.72), one side keeps only 0.06.
- On 3 sites, each side keeps 0.72 - 0.18 = 0.54.
- Each cell must hold alone, because signoff checks each cell by itself and a tap can stand at a row's
  end with no band beside it.

The tap pitch keeps LU.a and LU.b:
- Each tap holds both ties, and the taps of a row are at most 36 um apart, tie centre to tie centre.
- A diffusion between two taps lies at most 18 um from the nearer tie's centre, which is
  18 - 0.15 = 17.85 from its Activ. Across the row the offset is at most 0.23, because the NMOS window
  (0.30 to 1.23) extends 0.23 past the substrate tie (0.30 to 1.00) and the PMOS window (2.13 to 3.06)
  overlaps the NWell tie (1.92 to 2.95). The space is therefore at most sqrt(17.85² + 0.23²) = 17.86 um,
  within LU.a and LU.b (20 um).
- The bound holds at a row's end when the first and last taps lie within 18 um of it.

## 9. Double-height site

The site `mrl_site_2` is 0.48 x 6.72 (`site_w`, `site2_h`), for a cell as tall as a row pair mirrored
about the VDD rail, such as the header switch `mrl_hdrsw_1`. The site is defined in
`template/mrl_site_2.lef`, and `mrl::begin_double` draws the frame described below. The height of 6.72
is sixteen Metal1 pitches, so the tracks y = 0.21 + 0.42k run on through the cell, from 0.21 to 3.15 in
the lower half and from 3.57 to 6.51 in the upper.

The rails and bands are drawn as follows:
- The Metal1 rails are 0.44 wide over the full width, with VSS centred at y = 0 and 6.72 and VDD at 3.36.
  The two VSS rails are one port in two shapes, joined by the row's neighbours.
- VDDC is on Metal2, 0.22 wide over the full width, centred at y = 2.73 (`vddc_y`) and 3.99
  (`vddc2_y`). These are a row cell's band at 2.73 and its flipped neighbour's at 3.36 + 0.63, drawn as
  one port in two shapes.
- The upper half mirrors the lower about y = 3.36 (y -> 6.72 - y). Each clearance of a row cell's lower
  half to the VDD rail (track-vdd, vddc-via, drain-vdd) holds in the upper half by the mirror.

The NWell and the pSD band each run from y = 1.68 to 5.04 (`well_y`, `well2_y`) over the full width. A
row cell draws NWell from 1.68 to 3.67 and pSD from 1.68 to 3.36, and a row pair mirrored about the VDD
rail merges them into 1.68 to 5.04. The double-height cell therefore meets single-height neighbours in
both halves with the same edges, and nothing reaches past its frame. Every shape is its own mirror about
y = 3.36, so N and FS give the same cell, and both the site and the macro take SYMMETRY X Y.

The PMOS window runs from y = 1.99 to 4.73 (`p2_lo`, `p2_hi`) and is 2.74 tall:
- NW.c gives 1.68 + 0.31 = 1.99 [p2-nwell] and 5.04 - 0.31 = 4.73 [p2-top-nwell].
- pSD.i applies to the PFET gates' edges, which are the window's, and gives 1.68 + 0.30 = 1.98 [p2-psd]
  and 5.04 - 0.30 = 4.74 [p2-top-psd]. NW.c is the tighter by 0.01.
- A finger's W is the window's height, 2.74.

The contacts keep these clearances to the rails and bands:
- Drain columns on VDD have Cont from 1.99 + 0.07 = 2.06 to 4.73 - 0.07 = 4.66 (Cnt.c), eight cuts.
  Their Metal1 (2.01 to 4.71, M1.c1) crosses the VDD rail, which is their own net.
- Source columns on VDDC keep their Metal1, with the M1.c1 end cap, M1.b from the rail's edges at 3.14
  and 3.58. Below the rail the Cont area ends at 3.14 - 0.18 - 0.05 = 2.91 (`dc_hi`) [drain-vdd], and
  above it the area starts at 3.58 + 0.18 + 0.05 = 3.81 (`sc2_lo`) [source-vdd]. Each half holds three
  cuts, from 2.06 to 2.91 and from 3.81 to 4.66.
- The column meets the rail end-on over its own width of 0.16, under the 1.0 um of parallel run of M1.e,
  so M1.b applies and not M1.e.
- Each source half reaches its band through a Via1 at y = 2.73 or 3.99. Its Metal1 pad takes the V1.c1
  end caps along the column, from 2.585 to 2.875 and from 3.845 to 4.135, within the column's Metal1
  (2.01 to 2.96 and 3.76 to 4.71). It clears the rail by 0.265 [vddc-via].
- The bands cross the drain columns on Metal2 with no Via1 there.

The gate track at y = 1.47 (`gate_n_y`) and its mirror at 5.25 keep these clearances:
- A poly contact's Cont (1.39 to 1.55) lies 1.99 - 1.55 = 0.44 from the window, against Cnt.e (0.14).
  Its GatPoly pad (1.32 to 1.62) lies 0.37 from it, against Gat.d (0.07).
- Its Metal1, which ends at 1.55, lies 2.01 - 1.55 = 0.46 from the contact columns' Metal1, against M1.b
  (0.18).
- The upper track mirrors both. The cell draws nothing between the gate tracks and the VSS rails (0.22
  and 6.50).

## 10. Kit numbers used in drawing

`template/mrl.tcl` copies the rule values below for the drawing procedures, and `template/check.tcl`
checks each of them as [kit-NAME].

| number | value | rule |
|---|---|---|
| `gate_l` | 0.13 | Gat.a |
| `cont` | 0.16 | Cnt.a (min. and max.) |
| `cont_space` | 0.18 | Cnt.b |
| `act_cont` | 0.07 | Cnt.c |
| `cont_gate` | 0.11 | Cnt.f |
| `poly_cont` | 0.07 | Cnt.d |
| `poly_end` | 0.18 | Gat.c |
| `m1_w` | 0.16 | M1.a |
| `m1_space` | 0.18 | M1.b |
| `m1_end` | 0.05 | M1.c1 |
| `via1` | 0.19 | V1.a (min. and max.) |
| `via1_m1` | 0.01 | V1.c |
| `via1_m1_end` | 0.05 | V1.c1 |
| `m2_w` | 0.20 | Mn.a |
| `m2_space` | 0.21 | Mn.b |
| `via1_m2` | 0.005 | Mn.c |
| `via1_m2_end` | 0.05 | Mn.c1 (not checked, because the kit's rule values hold no key for it) |
| `act_space` | 0.21 | Act.b |
| `gate_space` | 0.18 | Gat.b |
| `psd_ntap` | 0.03 | pSD.d1 |
| `psd_ptap` | 0.03 | pSD.c1 |

The numbers below are derived in `template/mrl.tcl` so that no cell script repeats the arithmetic.

| number | value | derivation | meaning |
|---|---|---|---|
| `pitch_contacted` | 0.51 | Gat.a + Cnt.f + Cnt.a + Cnt.f = 0.13 + 0.11 + 0.16 + 0.11 | gate to gate with a contacted diffusion between |
| `pitch_shared` | 0.31 | Gat.a + Gat.b | gate to gate with an uncontacted diffusion between |
| `end_contacted` | 0.34 | Cnt.f + Cnt.a + Cnt.c | gate edge to a contacted end, above Act.c (0.23) |
| `vddc2_y` | 3.99 | 6.72 - 2.73 | upper VDDC band of the double-height site |
| `well2_y` | 5.04 | 6.72 - 1.68 | upper well edge of the double-height site |

`vddc2_y` and `well2_y` are the mirrors of `vddc_y` and `well_y` about the VDD rail, rounded to the nm.

## 11. Tracks file

`template/tracks.tcl` gives OpenROAD the grid of sections 3 and 4, with the offsets and pitches below.

| layer | direction | x offset / pitch | y offset / pitch |
|---|---|---|---|
| Metal1 | horizontal | 0.24 / 0.48 | 0.21 / 0.42 |
| Metal2 | vertical | 0.24 / 0.48 | 0.21 / 0.42 |
| Metal3 | horizontal | 0.24 / 0.48 | 0.21 / 0.42 |
| Metal4 | vertical | 0.24 / 0.48 | 0.21 / 0.42 |
| Metal5 | horizontal | 0.24 / 0.48 | 0.21 / 0.42 |
| TopMetal1 | vertical | 1.46 / 2.28 | 1.46 / 2.28 |
| TopMetal2 | horizontal | 2.0 / 4.0 | 2.0 / 4.0 |

The directions are those of the kit's technology LEF, and TopMetal1 and TopMetal2 are as in the kit's
OpenROAD-flow-scripts platform. Metal1 to Metal5 also carry the other direction's grid, so that a wire in
a non-preferred direction stays on the tracks of the layers above and below. Cells are placed on the
tracks when their rows start on a multiple of 0.48 in x and 0.42 in y from the tracks' origin.

## 12. Kit rules and ratings

The rule values are the kit's KLayout rule values, the `drc_rules` object in
`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json`, whose keys write
`M1_b` for M1.b. The rule wording is taken from the kit's "SG13G2 Layout Rules" (Rev. 0.4), section 5
for layers and section 7.2.2 for latch-up. The current ratings are taken from the kit's "SG13G2 Process
Specification" (Rev. 1.2), section 2.15 "Maximum Current Densities".

The rules that the template uses are listed below.

| rule | value | wording (SG13G2 Layout Rules) | section |
|---|---|---|---|
| NW.a | 0.62 | Min. NWell width | 5.1 NWell |
| NW.c | 0.31 | Min. NWell enclosure of P+Activ not inside ThickGateOx | 5.1 |
| NW.d | 0.31 | Min. NWell space to external N+Activ not inside ThickGateOx | 5.1 |
| NW.e | 0.24 | Min. NWell enclosure of NWell tie surrounded entirely by NWell in N+Activ | 5.1 |
| NW.f | 0.24 | Min. NWell space to substrate tie in P+Activ | 5.1 |
| Act.b | 0.21 | Min. Activ space or notch | 5.5 Activ |
| Act.c | 0.23 | Min. Activ drain/source extension | 5.5 |
| Gat.a | 0.13 | Min. GatPoly width | 5.8 GatPoly |
| Gat.b | 0.18 | Min. GatPoly space or notch | 5.8 |
| Gat.c | 0.18 | Min. GatPoly extension over Activ (end cap) | 5.8 |
| Gat.d | 0.07 | Min. GatPoly space to Activ | 5.8 |
| pSD.a | 0.31 | Min. pSD width | 5.10 pSD |
| pSD.b | 0.31 | Min. pSD space or notch | 5.10 |
| pSD.c | 0.18 | Min. pSD enclosure of P+Activ in NWell | 5.10 |
| pSD.c1 | 0.03 | Min. pSD enclosure of P+Activ in PWell | 5.10 |
| pSD.d | 0.18 | Min. pSD space to unrelated N+Activ in PWell | 5.10 |
| pSD.d1 | 0.03 | Min. pSD space to N+Activ in NWell | 5.10 |
| pSD.i | 0.30 | Min. pSD enclosure of PFET gate not inside ThickGateOx | 5.10 |
| pSD.j | 0.30 | Min. pSD space to NFET gate not inside ThickGateOx | 5.10 |
| pSD.k | 0.25 um² | Min. pSD area | 5.10 |
| Cnt.a | 0.16 | Min. and max. Cont width | 5.14 Cont |
| Cnt.b | 0.18 | Min. Cont space | 5.14 |
| Cnt.c | 0.07 | Min. Activ enclosure of Cont | 5.14 |
| Cnt.d | 0.07 | Min. GatPoly enclosure of Cont | 5.14 |
| Cnt.e | 0.14 | Min. Cont on GatPoly space to Activ | 5.14 |
| Cnt.f | 0.11 | Min. Cont on Activ space to GatPoly | 5.14 |
| M1.a | 0.16 | Min. Metal1 width | 5.16 Metal1 |
| M1.b | 0.18 | Min. Metal1 space or notch | 5.16 |
| M1.c | 0.00 | Min. Metal1 enclosure of Cont | 5.16 |
| M1.c1 | 0.05 | Min. Metal1 endcap enclosure of Cont | 5.16 |
| M1.e | 0.22 | Min. space of Metal1 lines if at least one line is wider than 0.3 um and the parallel run is more than 1.0 um | 5.16 |
| Mn.a | 0.20 | Min. Metal(n) width | 5.17 Metal(n=2-5) |
| Mn.b | 0.21 | Min. Metal(n) space or notch | 5.17 |
| Mn.c | 0.005 | Min. Metal(n) enclosure of Via(n-1) | 5.17 |
| Mn.c1 | 0.05 | Min. Metal(n) endcap enclosure of Via(n-1) | 5.17 |
| Mn.e | 0.24 | Min. space of Metal(n) lines if at least one line is wider than 0.39 um and the parallel run is more than 1.0 um | 5.17 |
| V1.a | 0.19 | Min. and max. Via1 width | 5.19 Via1 |
| V1.c | 0.01 | Min. Metal1 enclosure of Via1 | 5.19 |
| V1.c1 | 0.05 | Min. Metal1 endcap enclosure of Via1 | 5.19 |
| LU.a | 20.00 | Max. space from any portion of P+Activ inside NWell to an nSD-NWell tie | 7.2.2 |
| LU.b | 20.00 | Max. space from any portion of N+Activ inside PWell to a pSD-PWell tie | 7.2.2 |

Metal2 follows the Mn rules. The kit's rule values hold no key for Mn.c1, whose 0.05 the kit's rule deck
writes into its M2.c1 check directly, so `template/check.tcl` does not check it.

The current ratings used for the rails and the VDDC band are listed below. They hold for 11 years at
105 C.

| rating (SG13G2 Process Specification, 2.15) | value |
|---|---|
| IMAXM1, Metal1, w = 0.16 to 0.36 um | 0.36 mA |
| JMAXM1, Metal1, w > 0.36 um | 1 mA/um |
| IMAXM2, Metal2, w = 0.2 to 0.3 um | 0.6 mA |
| JMAXM2, Metal2, w > 0.3 um | 2 mA/um |

## 13. Rule check

`tclsh template/check.tcl ?RULES.json?` reads the kit's rule values, by default from the file under
`$PDK_ROOT` given in section 12. It prints one line for each check and a closing count, and it exits
with the codes below.

| exit code | meaning |
|---|---|
| 0 | every check holds |
| 1 | at least one check is violated |
| 2 | the rules cannot be read (a missing file, text that is not JSON, or a rule key that the checks read and the file lacks or holds as no number) |

`mrl::check_template RULES` returns the violations as lines, each naming the rule, the check, and the
measured and required values. `tests/template.test` holds each check at its limit and 0.005 um past it,
and asserts that the committed template passes all 53 checks against the kit's own rules. Its rules come
from `tests/cases/rules.json`, which holds the 31 rule keys that the check reads with the kit's values,
and template-3 compares them with the kit's own file.
