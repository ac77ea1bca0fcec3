* PIN INPUT BUFFER
.subckt logic_in_buf in out vddd vss
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; small, to keep the pad pin load near 2 fF
xp1 mid in vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1      ; 2:1 puts the threshold near vddd/2
xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1       ; squares up slow pad edges
xp2 out mid vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1     ; 2:1 as above
.ends logic_in_buf

* DRIVER, 20 FF
.subckt logic_drv in out vddd vss
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; fanout of 4 into the output stage
xp1 mid in vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1      ; 2:1 for a vddd/2 threshold
xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1       ; edge near 50 ps into 20 fF at ss_cold
xp2 out mid vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1     ; 2:1 for equal rise and fall
.ends logic_drv

* COMPLEMENTARY DRIVER, 20 FF EACH
.subckt logic_drv_pair in out out_b vddd vss
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; inverting leg, fanout of 4
xp1 mid in vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1      ; 2:1 for a vddd/2 threshold
xnt pass vddd in vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; always-on gate, sized so its delay matches xn1 and xp1
xpt pass vss in vddd sg13_lv_pmos w=1u l=0.13u ng=1      ; pairs with xnt for a full-swing pass
xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1       ; edge near 50 ps into 20 fF at ss_cold
xp2 out mid vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1     ; 2:1 for equal rise and fall
xn3 out_b pass vss vss sg13_lv_nmos w=2u l=0.13u ng=1    ; same as xn2, so both outputs see one stage
xp3 out_b pass vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1  ; same as xp2
.ends logic_drv_pair

* DRIVER, 50 FF
.subckt logic_drv_clk in out vddd vss
xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1        ; fanout of 4 into the output stage
xp1 mid in vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1      ; 2:1 for a vddd/2 threshold
xn2 out mid vss vss sg13_lv_nmos w=4u l=0.13u ng=2       ; edge near 60 ps into 50 fF at ss_cold
xp2 out mid vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2     ; 2:1 for equal rise and fall
.ends logic_drv_clk

* PAD DRIVER
.subckt logic_drv_pad in out vddd vss
xn1 mid in vss vss sg13_lv_nmos w=5u l=0.13u ng=1        ; taper of 6 into the output stage
xp1 mid in vddd vddd sg13_lv_pmos w=10u l=0.13u ng=2     ; 2:1 for a vddd/2 threshold
xn2 out mid vss vss sg13_lv_nmos w=30u l=0.13u ng=15     ; 90 % in 9.1 ns into a 50 pF tester channel at ss_cold
xp2 out mid vddd vddd sg13_lv_pmos w=60u l=0.13u ng=20   ; 2:1 for equal rise and fall
.ends logic_drv_pad

* LEVEL SHIFTER
* Non-inverting, for a crossing in either direction. The NMOS pair must overpower the
* cross-coupled PMOS with 1.08 V on its gates against 1.32 V on the output supply.
.subckt logic_level_shift in out supply_in supply_out vss
xni in_b in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpi in_b in supply_in supply_in sg13_lv_pmos w=1u l=0.13u ng=1
xns shift_b in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xnr shift in_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xps shift_b shift supply_out supply_out sg13_lv_pmos w=0.5u l=0.26u ng=1
xpr shift shift_b supply_out supply_out sg13_lv_pmos w=0.5u l=0.26u ng=1
xno out shift_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpo out shift_b supply_out supply_out sg13_lv_pmos w=2u l=0.13u ng=1
.ends logic_level_shift
