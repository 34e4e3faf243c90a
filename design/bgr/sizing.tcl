# Provisional hand-set values until bin/hydsize size writes this file.
set sizing(kit) ihp-sg13g2
set sizing(n) 24
set sizing(q_side) 5
set sizing(tap) 1
set sizing(unit_w) 0.5
set sizing(unit_l) 9.6
set sizing(r1_units) 20
set sizing(r2a_units) 0
set sizing(r2b_units) 104
set sizing(rout_units) 129
set sizing(r_rows) 5
set sizing(r_cols) 73
set sizing(r_pattern) {
    {d d d d d rout r2x r2y rout r2x r2y rout r1 r2x r2y rout r2x r2y rout rout r2x r2y rout r2x r2y rout r2x r2y rout r1 r2x r2y rout r2x rout r2y rout r2x r2y rout r2x r2y rout r2x r2y rout r1 r2x r2y rout rout r2x r2y rout r2x r2y rout r2x r2y rout r2x r2y rout r1 rout r2x r2y rout r2x r2y rout r2x r2y rout d}
    {d r2x r2y rout r2x r2y rout rout r2x r2y r1 rout r2x r2y rout r2x r2y rout r2x r2y rout rout r2x r2y rout r2x r2y rout r1 r2x r2y rout r2x r2y rout rout r2x r2y rout r2x r2y rout r2x r2y rout r1 r2x r2y rout r2x rout r2y rout r2x r2y rout r2x r2y rout r2x r2y rout r1 r2x r2y rout rout r2x r2y rout r2x r2y rout r2x d}
    {d r2y rout r2x r2y rout r1 rout r2x r2y rout r2x r2y rout r2x r2y rout r2x r2y rout r2x r2y rout rout r2x r2y r1 rout r2x r2y rout r2x r2y rout r2x r2y rout rout rout r2y r2x rout r2y r2x rout r2y r2x rout r1 r2y r2x rout rout r2y r2x rout r2y r2x rout r2y r2x rout r2y r2x rout r2y r2x rout r1 rout r2y r2x rout r2y d}
    {d r2x rout r2y r2x rout r2y r2x rout rout r2y r2x r1 rout r2y r2x rout r2y r2x rout r2y r2x rout r2y rout r2x rout r2y r2x r1 rout r2y r2x rout r2y r2x rout r2y r2x rout rout r2y r2x rout r2y r2x r1 rout r2y r2x rout r2y r2x rout rout r2y r2x rout r2y r2x rout r2y r2x rout r1 r2y r2x rout rout r2y r2x rout r2y r2x d}
    {d rout r2y r2x rout r2y r2x rout r2y r2x rout r1 rout r2y r2x rout r2y r2x rout r2y r2x rout r2y r2x rout rout r2y r2x r1 rout r2y r2x rout r2y r2x rout r2y r2x rout r2y rout r2x rout r2y r2x r1 rout r2y r2x rout r2y r2x rout r2y r2x rout rout r2y r2x rout r2y r2x r1 rout r2y r2x rout r2y r2x rout d d d d d}
}
