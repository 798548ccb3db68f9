res_tc: resistor units over temperature at tt
@header@

Vnw nw 0 1.8

* each unit with 0.1 V across it
@units@

.control
@rs0@
@loop@
.endc

.end
