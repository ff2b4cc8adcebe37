.subckt coil ind_p ind_n ct vss

* WINDINGS
* Each half is 0.3125 nH with k = 0.6, so the differential inductance is 2 * 0.3125 * 1.6 = 1.0 nH.
* Both halves are written in the direction of the differential current, so the coupling adds.
* The series resistance gives Q = 10 at 3.2 GHz for the differential mode (20.1 ohm / 2.01 ohm).
l_p ind_p mid_p 0.3125n
r_p mid_p ct 1.005
r_n ct mid_n 1.005
l_n mid_n ind_n 0.3125n
k_halves l_p l_n 0.6

* OXIDE AND SUBSTRATE
* Estimates for the windings' oxide capacitance and the substrate loss below them
c_ox_p ind_p sub_p 40f
r_sub_p sub_p vss 500
c_ox_n ind_n sub_n 40f
r_sub_n sub_n vss 500
c_ox_ct ct sub_ct 20f
r_sub_ct sub_ct vss 500
c_turns ind_p ind_n 8f

.ends coil
