* ---------------------------------------------------------------------
* opamp_core.spice    stand-in for a flat extraction of the opamp
* ---------------------------------------------------------------------
* One input unit, one output unit, a switched unit, the common-mode diode
* and the cascode bias, numbered and named as Magic leaves them.
.subckt opamp_core inp inn outp outn vocm ibias en u1 u2 fix vdd vss cm1 cm1g cm2 cm2g
X0 ibias ibias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
X1 on0 en ibias vss sg13_lv_nmos w=1u l=1u ng=1
X2 on0 enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
X3 vdd on0 well_1_76_56 vdd sg13_lv_pmos w=20u l=0.5u ng=4
X4 o1n inp well_1_76_56 well_1_76_56 sg13_lv_pmos w=26u l=0.4u ng=2
X5 o1p inn well_1_76_56 well_1_76_56 sg13_lv_pmos w=26u l=0.4u ng=2
X6 net_3_2_58 cm1g vss vss sg13_lv_nmos w=8u l=1u ng=4
X7 vss cm1g net_4_4_58 vss sg13_lv_nmos w=8u l=1u ng=4
X8 o1p vcn net_3_2_58 vss sg13_lv_nmos w=4u l=0.2u ng=2
X9 net_4_4_58 vcn o1n vss sg13_lv_nmos w=4u l=0.2u ng=2
X10 xb0_tail on0
+ vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10
X11 outp o1n xb0_tail xb0_tail sg13_lv_pmos w=27u l=0.2u ng=3
X12 outn o1p xb0_tail xb0_tail sg13_lv_pmos w=27u l=0.2u ng=3
X13 vss cm2g outp vss sg13_lv_nmos w=23u l=1u ng=23
X14 outn cm2g vss vss sg13_lv_nmos w=23u l=1u ng=23
X15 on1 s1 ibias vss sg13_lv_nmos w=1u l=1u ng=1
X16 lg21 s1 cm2g vss sg13_lv_nmos w=4u l=1u ng=1
X17 lg21 s1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
X18 xb1_tail on1 vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10
X19 outp lg21 vss vss sg13_lv_nmos w=23u l=1u ng=23
X20 vcn on0 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
X21 vcn vcn vss vss sg13_lv_nmos w=0.25u l=0.2u ng=1
X22 nr1 cm1 vss vss sg13_lv_nmos w=18u l=1u ng=9
X23 cm1 vcn nr1 vss sg13_lv_nmos w=9u l=0.2u ng=3
X24 xb0_taild vdd vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10
X25 xb0_tail xb0_tail xb0_tail xb0_tail sg13_lv_pmos w=18u l=0.2u ng=2
C0 o1p vss 12f
C1 outp vss 30f
.ends opamp_core
