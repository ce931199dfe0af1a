* resistor divider standing in for a leaf cell: mid = 3/4 of top
.subckt divider_stub top mid bot
r1 top mid 1k
r2 mid bot 3k
.ends
