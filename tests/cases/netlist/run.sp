netlist case: two leaves under a pair
.include cells.spice
vsupply vdd 0 dc 1.6
xload out 0 0 rsil w=4e-6 l=27.4e-6
xdut vdd out 0 pair
.control
* x lines in a control block are not instances
tran 1p 1n
.endc
.end
