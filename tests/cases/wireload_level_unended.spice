** test level whose subcircuit is never closed
.subckt level a y vdd vss
x1 vdd vss a mid first_block
x2 vdd vss mid y second_block
.end
