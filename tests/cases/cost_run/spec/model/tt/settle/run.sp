* the settling deck of the cost table's test: 1 transistor, 1 other
v1 a 0 1
m1 a a 0 0 nmodel
.end
