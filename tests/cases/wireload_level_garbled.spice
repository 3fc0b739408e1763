** test level with an ideal resistor between two blocks, which a level must not hold
.subckt level a y vdd vss
x1 vdd vss a mid first_block
rmid mid mid2 1k
x2 vdd vss mid2 y second_block
.ends level
.end
