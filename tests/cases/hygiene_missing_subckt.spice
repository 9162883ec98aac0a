* An instance of a subcircuit that nobody defined.
.subckt top a y vdd vss
X1 a y vdd vss inverter_that_is_not_here
.ends top
