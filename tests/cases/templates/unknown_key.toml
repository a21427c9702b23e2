# ilkeep 7-track template, with an unknown key in the rails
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
width = 0.30
vss_y = 0.0
vvdd_y = 2.94
spacing = 0.18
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
reason = "always-on supply on the fourth pin track, joined by abutment. A Via1 landing (0.10 um half height) on the tracks at 1.26 and 2.10 um keeps M2.b (0.21 um) to a line of up to 0.22 um"

[routing]
metal2_x_offset = 0.24
metal2_pitch = 0.48
reason = "vertical Metal2 tracks at the site centres, clear of the cell sides"

[wells]
nwell_bottom = 1.29
nwell_top = 2.94
psd_bottom = 1.29
psd_top = 2.94
nwell_net = "VVDD"
reason = "NWell and pSD strips share one edge at 1.29 um and end at the VVDD side of the boundary, so rows abut and flip. The strip is biased from VVDD, because a VDD strip leaks through every VVDD diffusion in sleep"

[devices]
nmos_bottom = 0.31
nmos_top_max = 0.98
pmos_bottom_min = 1.60
pmos_top = 2.63
nmos_reason = "0.30 um (pSD.j) from the pSD of a tap in the facing row at the VSS rail, and drain Metal1 0.18 um (M1.b) above the rail; top 0.31 um (NW.d) below the NWell edge"
pmos_reason = "0.31 um (NW.c) inside the NWell edge and 0.31 um (NW.c) below the cell top, where a lone row's NWell ends"
side_activ = 0.31
side_gate = 0.30
side_poly = 0.09
side_metal1 = 0.09
side_reason = "every Activ 0.31 um from a side, which NW.c asks of a PMOS at the end of a row and which also keeps Act.b, NW.e and pSD.d to any neighbour. Every gate keeps 0.30 um (pSD.i, pSD.j) from a side, so that a tap's pSD may reach its own side. Poly and Metal1 keep half of Gat.b and M1.b"

[islands]
net = "VDD"
gap = 1.80
top_max = 1.14
bottom_min = 0.21
reason = "an always-on NWell island keeps NW.b1 (1.8 um) of PWell to the row's VVDD strip at both sides and to the facing row's strip above the VVDD rail, so it ends at or below 1.14 um. It stays 0.24 um (NW.f) above the facing row's substrate tie at the VSS rail. A strip piece that an island cuts off needs its own VVDD ntap"

[taps]
cell = "ilkeep_tap"
pitch = 36.0
reason = "every N+Activ lies within 20 um (LU.b) of a pSD-PWell tie when taps stand 36 um apart in every row, with a margin for the cells at the ends"
