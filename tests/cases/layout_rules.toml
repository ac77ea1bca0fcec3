# Cases for layout/rules.py, in um. The rule values are the kit's own, from
# $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json, and the layer
# numbers are those of layers_def.drc in the same folder (metal1_drw 8/0, metal2_drw 10/0,
# metal3_drw 30/0, metal4_drw 50/0, metal5_drw 67/0, topmetal2_drw 134/0). Layer 51/0 is heattrans_drw,
# which the kit's nmos PCell draws over its gates.

# WIDE LINE BESIDE A NEIGHBOUR
# A wide line and a 2.5 um neighbour over a run, at one space just inside the rule and one just outside.
# M1.e: M1_e 0.22 beside a line wider than M1_e_w 0.3 over a run above M1_e_cr 1.0
# M1.f: M1_f 0.6 beside a line wider than M1_f_w 10.0 over a run above M1_f_cr 10.0
# Mn.e: Mn_e 0.24 beside a line wider than Mn_e_w 0.39 over a run above Mn_e_cr 1.0
# Mn.f: Mn_f 0.6 beside a line wider than Mn_f_w 10.0 over a run above Mn_f_cr 10.0
# TM2.bR: TM2_bR 5.0 beside a line wider than TM2_bR_w 5.0 over a run above TM2_bR_cr 50.0

[[wide]]
rule = "M1.e"
layer = [8, 0]
width = 0.5
run = 5.0
inside = 0.21
outside = 0.23

[[wide]]
rule = "M1.f"
layer = [8, 0]
width = 11.0
run = 12.0
inside = 0.55
outside = 0.65

[[wide]]
rule = "Mn.e Metal2"
layer = [10, 0]
width = 1.0
run = 5.0
inside = 0.23
outside = 0.25

[[wide]]
rule = "Mn.e Metal3"
layer = [30, 0]
width = 1.0
run = 5.0
inside = 0.23
outside = 0.25

[[wide]]
rule = "Mn.e Metal4"
layer = [50, 0]
width = 1.0
run = 5.0
inside = 0.23
outside = 0.25

[[wide]]
rule = "Mn.e Metal5"
layer = [67, 0]
width = 1.0
run = 5.0
inside = 0.23
outside = 0.25

[[wide]]
rule = "Mn.f Metal2"
layer = [10, 0]
width = 11.0
run = 12.0
inside = 0.55
outside = 0.65

[[wide]]
rule = "Mn.f Metal3"
layer = [30, 0]
width = 11.0
run = 12.0
inside = 0.55
outside = 0.65

[[wide]]
rule = "Mn.f Metal4"
layer = [50, 0]
width = 11.0
run = 12.0
inside = 0.55
outside = 0.65

[[wide]]
rule = "Mn.f Metal5"
layer = [67, 0]
width = 11.0
run = 12.0
inside = 0.55
outside = 0.65

[[wide]]
rule = "TM2.bR"
layer = [134, 0]
width = 6.0
run = 60.0
inside = 4.9
outside = 5.1

# METAL1 WIDTH THRESHOLD
# A line beside a 0.2 um neighbour at 0.21 um, which meets M1_b (0.18) but not M1_e (0.22). The deck
# sizes Metal1 down and up by half of M1_e_w, which removes a line of exactly 0.30 um, so only a
# line wider than that is held to M1.e.

[[metal1_width]]
width = 0.35
space = 0.21
wide = true

[[metal1_width]]
width = 0.30
space = 0.21
wide = false

# RUN ABOVE 1 UM
# A 0.3 um stub 1.5 um long beside a 1 um line, at a space inside M1.e or Mn.e: M1_e_cr and Mn_e_cr
# are 1.0, so the run counts.

[[run]]
rule = "M1.e"
layer = [8, 0]
space = 0.21

[[run]]
rule = "Mn.e Metal2"
layer = [10, 0]
space = 0.23

[[run]]
rule = "Mn.e Metal3"
layer = [30, 0]
space = 0.23

[[run]]
rule = "Mn.e Metal4"
layer = [50, 0]
space = 0.23

[[run]]
rule = "Mn.e Metal5"
layer = [67, 0]
space = 0.23

# P+ IN AN N-WELL
# LU.b (LU_b 20.0, 7_2_latchup.drc) counts only pSD ties in the p-well. A PMOS source in an n-well
# lies between the N+ square and the only tie, whose near edge is 25 um from the N+.

[well_source]
nplus = [0.0, 0.0, 1.0, 1.0]
pplus = [10.0, 0.0, 11.0, 1.0]
nwell = [8.0, -2.0, 13.0, 3.0]
tie = [26.0, 0.0, 27.0, 1.0]
worst = 26.0
