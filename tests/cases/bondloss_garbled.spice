* a bondloss ladder with a garbled value (test case of tests/test_bond.py)
.subckt bondloss a b
r1  a  m1  0.0499
l1  m1 b   3x7.5p
r2  m1 b   0.2415
.ends bondloss
