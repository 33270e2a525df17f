* cells of a test bench
.include "amp_cells_leaf.sp"
.subckt slicer inp inn clk q qb vdd vss
Bcmp c vss v = v(inp,inn) > 0 ? 0.7 : 0
Rout c q 1k
.ends slicer
