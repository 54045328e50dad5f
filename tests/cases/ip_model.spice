* stand-in lumped model
.subckt lumped a b
r1 a b 50
.ends lumped
