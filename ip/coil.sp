.subckt coil a b ct
* The kit has no inductor model for ngspice, so the coil is a pi model of ideal elements.

* windings, 1.0 nH differential
la a la_r 0.5n
ra la_r ct 1.649 $ q = 10 at 5.25 GHz
lb ct lb_r 0.5n
rb lb_r b 1.649 $ q = 10 at 5.25 GHz

* winding capacitance
* The shunt capacitance returns to the centre tap because the cell has no substrate pin.
* The centre tap is the virtual ground of the differential mode, so the tank sees the same load.
ca a ct 25f
cb b ct 25f
.ends coil
