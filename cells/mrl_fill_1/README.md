# mrl_fill_1

mrl_fill_1 is the filler of the library. It is one site wide, 0.48 x 3.36 um, contains no device, and its
LEF class is CORE SPACER.

## 1. Function

The filler carries the VSS and VDD rails (Metal1), the VDDC band (Metal2), the NWell and the pSD band. A gap
in a row filled with it closes every rail, well and implant.

## 2. Pins

The pins are those of the LEF (lef/mrl_fill_1.lef), listed below.

| pin | direction | layer | place (um) |
|---|---|---|---|
| VDD | power | Metal1 | top rail, y = 3.14 to 3.58, full width |
| VSS | ground | Metal1 | bottom rail, y = -0.22 to 0.22, full width |
| VDDC | power | Metal2 | band, y = 2.62 to 2.84, full width |
