comparator decision and clock-to-q
* ---------------------------------------------------------------------
* comparator.sp    comparator decision at 1 mV and clock-to-q
* ---------------------------------------------------------------------

* ---------------------------------------------------------------------
* Supply, clock and enable
* ---------------------------------------------------------------------
vdd       vdd    0      {vdd}
vclk      clks   0      pulse(0 {vdd} 10n 0.5n 0.5n 12n 25n)
rclk      clks   clk    100
ven       ens    0      {vdd}
ren       ens    en     100

* ---------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------
* The difference is -1 mV for the strobes at 10 and 35 ns, +1 mV at 60
* and 85 ns, and -1 mV again at 110 ns, around vocm = vdd/3. The source
* impedance stands for the replica output and its reset switch.
vsp       dp     0      pwl(0 {vdd/3-0.5m} 45n {vdd/3-0.5m} 46n {vdd/3+0.5m} 95n {vdd/3+0.5m} 96n {vdd/3-0.5m})
vsn       dn     0      pwl(0 {vdd/3+0.5m} 45n {vdd/3+0.5m} 46n {vdd/3-0.5m} 95n {vdd/3-0.5m} 96n {vdd/3+0.5m})
rinp      dp     inp    1k
rinn      dn     inn    1k
cinp      inp    0      100f
cinn      inn    0      100f

xdut      inp    inn    clk    en     q      vdd    0      comparator
cq        q      0      5f

* ---------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
tran 20p 125n

let half = v(vdd)[0]/2
meas tran q_neg       find v(q) at=55n
meas tran q_pos       find v(q) at=105n
meas tran q_neg_again find v(q) at=124n
let decision_neg_1mv   = q_neg gt half
let decision_pos_1mv   = q_pos gt half
let decision_neg_again = q_neg_again gt half
print decision_neg_1mv decision_pos_1mv decision_neg_again

meas tran rise_delay trig v(clk) val=$&half td=59n rise=1 targ v(q) val=$&half td=59n rise=1
meas tran fall_delay trig v(clk) val=$&half td=109n rise=1 targ v(q) val=$&half td=109n fall=1
let clk_to_q_rise_ns = rise_delay*1e9
let clk_to_q_fall_ns = fall_delay*1e9
print clk_to_q_rise_ns clk_to_q_fall_ns
rusage totiter
.endc

.end
