# mrl_tap_1

mrl_tap_1 is the well tap of the tapless template. It ties the NWell to VDDC and the substrate to VSS and
contains no transistor. The cell is three sites wide, 1.44 x 3.36 um, and its LEF class is CORE WELLTAP.

## 1. Function

A row holds a tap at least every 36 um, so that every diffusion lies within the kit's 20 um of a tie (LU.a,
LU.b). "The mosretainlatch template" (template/README.md), section "The tap cell", derives that pitch and the
width of three sites. The two ties are drawn as the table gives.

| tie | Activ (um) | contacts | to |
|---|---|---|---|
| substrate | P+, x = 0.57 to 0.87, y = 0.30 to 1.00 | 2 | Metal1 down to the VSS rail |
| NWell | N+, x = 0.57 to 0.87, y = 1.92 to 2.95 | 3 | Metal1 up to a Via1 on the VDDC band at y = 2.73 |

## 2. Pins

The pins are those of the LEF (lef/mrl_tap_1.lef), listed below.

| pin | direction | layer | place (um) |
|---|---|---|---|
| VDD | power | Metal1 | top rail, y = 3.14 to 3.58, full width |
| VSS | ground | Metal1 | bottom rail, y = -0.22 to 0.22, full width, and the substrate tie's Metal1 |
| VDDC | power | Metal2 | band, y = 2.62 to 2.84, full width, and the NWell tie's Metal1 and Via1 pad |

## 3. Layout

The NWell tie starts NW.e (0.24 um) above the well's edge. Its Via1 at y = 2.73 is the case of finding R-8
of "mosretainlatch: design review of the plan". The Via1's Metal1 pad reaches y = 2.875 and clears the VDD
rail (y = 3.14) by 0.265 um, against the 0.18 um of M1.b.

The NWell tie sits in a notch of the pSD band, 0.36 um wide, from the band's edge (y = 1.68) to y = 2.98. The
substrate tie has a pSD island of its own, 0.03 um around its Activ.

The ties are drawn with Magic's `nsd`/`nsc` and `psd`/`psc` types. Magic's `ntap` type would add nBuLay
(32/0) under the whole NWell, and `ptap` would add the Substrate marker (40/0).

## 4. Checks

The CI run (`signoff run signoff/mosretainlatch.toml`) holds the cell to the checks drc, abutment, lvs, pex,
lef and original. The lvs check does not judge the ties of a tap to the wells in the cell itself, as its note
says. The routed check will compare the body of each transistor in a block.
