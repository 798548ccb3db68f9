schematic: the bandgap's schematic at the default code, 1.8 V
@header@

@netlist@

Vdd vdd 0 1.8
Xdut vdd 0 vref @code@ bandgap
.nodeset @nodeset@

.control
@rs0@
@loop@
.endc

.end
