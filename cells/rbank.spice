* ---------------------------------------------------------------------
* rbank.spice    filter resistor of four unit branches
* ---------------------------------------------------------------------

.subckt rbank a b tn0 tn1 tn2 tn3 tn4 u1 u2 vdd vss

* U0 always on, U1, then U2 of weight 2
xu0    a  b  tn0  tn1  tn2  tn3  tn4  vdd  vss  rbranch
xu1    a  b  tn0  tn1  tn2  tn3  tn4  u1   vss  rbranch
xu2a   a  b  tn0  tn1  tn2  tn3  tn4  u2   vss  rbranch
xu2b   a  b  tn0  tn1  tn2  tn3  tn4  u2   vss  rbranch

.ends rbank
