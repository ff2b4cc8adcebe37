.subckt bias en pbias nbias vdda vss

* ENABLE BUFFERS
xen_bn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line
xen_bp en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ Wp/Wn 2 (table inverter)
xen_an en_a en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line
xen_ap en_a en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ Wp/Wn 2 (table inverter)

* CORE
* The current is 2 (1 - 1/sqrt(4))^2 / (k' (W/L) R^2), about 11 uA at tt with 9.1 kohm.
* It rises 20% at ss_hot and falls 10% at ff_cold, and the tail follows it.
xn_ref ncore ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5.5 uA/um, vgs 0.79, gm/ID 9, table nfet L=1
xn_wide pcore ncore rsrc vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4 against n_ref, weak inversion edge
xr_src rsrc vss vss sky130_fd_pr__res_xhigh_po w=1 l=4.3 $ 9.1 kohm sets 11 uA, 2 kohm/sq
xp_diode pcore pcore vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.1 uA/um, vsg 1.18, table pfet L=1
xp_copy ncore pcore vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches p_diode

* START-UP
* The probe pulls the core out of its zero-current state and lets go once the core carries a tenth of
* its current. With a sense device of 1 um the probe stayed on at ss_cold and held the tail at a fifth
* of its current, a second operating point that the solver can land on.
xs_load start en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 1 uA pull-up, long L
xs_sense start ncore vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x n_ref's density, beats s_load at a tenth of the core current
xs_kick pcore start ncore vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ injects until ncore is up

* TAIL REFERENCE
xn_tail pbias ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8x n_ref, 88 uA, so the tail gate settles in a few ns
xp_tail pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2.2 l=0.35 m=4 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 10 uA/um, vsg 1.24, gm/gds 50, table pfet L=0.35

* BUFFER REFERENCE
* nbias sits near 1.35 V, where a 1 um / 0.5 um nfet in saturation carries about 100 uA.
xp_buf nbias pcore vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ 10x p_diode, 110 uA
xn_buf nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the buffer's unit device, 1 um / 0.5 um

* POWER-DOWN
xd_core ncore en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds ncore low
xd_start start en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeps s_kick off
xd_pcore pcore en_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds pcore high
xd_pbias pbias en_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds pbias high
xd_nbias nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds nbias low

* WIRE LOADS
c_pbias pbias vss 20f $ estimate, 200 um line to the oscillator
c_nbias nbias vss 20f $ estimate, 200 um line to the buffer

.ends bias
