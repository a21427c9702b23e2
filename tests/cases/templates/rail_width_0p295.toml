# Template with rail edges off the grid
#
# Every length is in um and lies on the 5 nm grid. Each group gives the rule
# or abutment condition that fixes its values.

[site]
name = "ilkeep_7t"
width = 0.48
height = 2.94
tracks = 7
track_pitch = 0.42
symmetry = "Y"
reason = "own site of 7 Metal1 pitches, because the template does not abut sg13g2_stdcell"

[rails]
layer = "Metal1"
width = 0.295
vss_y = 0.0
vvdd_y = 2.94
reason = "a 0.30 um rail is not caught by M1.e, so the first track at 0.42 um clears it by 0.19 um against M1.b (0.18 um)"

[pin_tracks]
layer = "Metal1"
y = [0.42, 0.84, 1.26, 1.68, 2.10, 2.52]
reason = "six Metal1 tracks between the rails at the row pitch of 0.42 um"

[vdd_line]
layer = "Metal2"
net = "VDD"
y = 1.68
width = 0.20
max_width = 0.22
reason = "always-on supply on the fourth pin track, joined by abutment. A Via1 landing on the tracks at 1.26 and 2.10 um keeps M2.b (0.21 um) to a line of up to 0.22 um when it runs along the line, so that its 0.10 um half height (M2.c) faces the line and its end caps (M2.c1) lie across the Metal2 track"

[routing]
metal2_x_offset = 0.24
metal2_pitch = 0.48
reason = "vertical Metal2 tracks at the site centres, clear of the cell sides. Every signal pin holds a Via1 landing with V1.c and V1.c1 on at least one crossing of these tracks with a pin track"

[wells]
nwell_bottom = 1.29
nwell_top = 2.63
psd_bottom = 1.29
psd_top = 2.63
nwell_net = "VVDD"
reason = "NWell and pSD strips share both edges, so rows abut and flip. The bottom edge lies NW.d (0.31 um) above the NMOS band. The top edge lies half of NW.b (0.62 um) below the VVDD edge, so that the strips of two rows that share a VVDD rail stand NW.b apart and an island of the row above may reach NW.b1 below them. The strip is biased from VVDD, because a VDD strip leaks through every VVDD diffusion in sleep"

[devices]
nmos_bottom = 0.31
nmos_top_max = 0.98
pmos_bottom_min = 1.60
pmos_top = 2.32
nmos_reason = "0.30 um (pSD.j) from the pSD of a tap in the facing row at the VSS rail, and drain Metal1 0.18 um (M1.b) above the rail; top 0.31 um (NW.d) below the NWell edge"
pmos_reason = "0.31 um (NW.c) inside both edges of the NWell strip, which leaves 0.72 um for a PMOS finger"
side_activ = 0.31
side_gate = 0.30
side_poly = 0.09
side_metal1 = 0.09
side_reason = "every Activ 0.31 um from a side, which NW.c asks of a PMOS at the end of a row and which also keeps Act.b, NW.e and pSD.d to any neighbour. Every gate keeps 0.30 um (pSD.i, pSD.j) from a side, so that a tap's pSD may reach its own side. Poly and Metal1 keep half of Gat.b and M1.b"

[islands]
net = "VDD"
top_max = 1.45
bottom_min = 0.51
reason = "an always-on NWell island keeps NW.b1 (1.8 um) of PWell to the strips of the rows above and below, which are mirrored about the shared rails. The row below ends its strip nwell_bottom under the VSS rail, so an island starts NW.b1 above that, and the row above starts its strip height minus nwell_top over the VVDD rail, so an island ends NW.b1 below that. The band then holds a contacted PMOS of 0.32 um (Cnt.a, twice Cnt.c and twice NW.c) and keeps NW.b to the islands of the row below. An island also keeps NW.b1 to its own row's strip at both sides, so it sits in a cut of the strip, and every strip piece that the cut leaves needs its own VVDD ntap"

[taps]
cell = "ilkeep_tap"
pitch = 36.0
reason = "every N+Activ lies within 20 um (LU.b) of a pSD-PWell tie when taps stand 36 um apart in every row, with a margin for the cells at the ends. The tap cuts the pSD strip around its well tie inside its own width, so taps of any rows abut at any offset"
