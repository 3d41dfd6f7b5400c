opamp_headroom
* ---------------------------------------------------------------------
* opamp_headroom.sp    tail and load margins beyond saturation
* ---------------------------------------------------------------------
* Schematic only: the devices are probed by their hierarchical names.

.include $ROOT/cells/opamp.spice

* ---------------------------------------------------------------------
* Settings and integrator values
* ---------------------------------------------------------------------
.param nu    = 1
.param fixon = 0
.param r0    = {20k/nu}
.param cf    = 2.4p
.param vcm   = {0.4*vdd/1.2}
.param vu1   = {vdd*(nu>1.5)}
.param vu2   = {vdd*(nu>3)}
.param vfix  = {vdd*fixon}
.param rfix  = {fixon > 0.5 ? 10k : 1e12}

* ---------------------------------------------------------------------
* Integrator at rest
* ---------------------------------------------------------------------
vdd     vdd     0       {vdd}
ib      ib      0       20u
vcm     cm      0       {vcm}
ven     en      0       {vdd}
vu1     u1      0       {vu1}
vu2     u2      0       {vu2}
vfix    fix     0       {vfix}
xd      vgp vgn outp outn cm ib en u1 u2 fix vdd 0 opamp

vsrc    src     0       {vcm}
rinp    src     vgp     {r0}
rinn    src     vgn     {r0}
cfp     outp    vgn     {cf}
cfn     outn    vgp     {cf}
rdp     outp    vgn     {r0}
rdn     outn    vgp     {r0}
rlp     outp    cm      {r0}
rln     outn    cm      {r0}
rfp     outp    0       {rfix}
rfn     outn    0       {rfix}

.control
set num_threads=1

* Margin is Vds - Vdsat in mV. Tails of on units are read in the setting
* that turns them on, dummy tails in the 5 MHz setting.
foreach k 1 2 3
  if $k = 1
    set case = 5
    alterparam nu=1
    alterparam fixon=0
    set tails = ( xa0.xmat xb0.xmat xb0.xmft xa1.xmdt xb1.xmdt xb1.xmet xa2.xmdt xb2.xmdt xb2.xmet xbx.xmdt xbx.xmet xmct1 xmct2 xmcx1 xmvt )
  end
  if $k = 2
    set case = 20
    alterparam nu=4
    alterparam fixon=0
    set tails = ( xa0.xmat xb0.xmat xb0.xmft xa1.xmat xb1.xmat xb1.xmft xa2.xmat xb2.xmat xb2.xmft )
  end
  if $k = 3
    set case = fix
    alterparam nu=1
    alterparam fixon=1
    set tails = ( xbx.xmat xbx.xmft )
  end
  rusage totiter
  reset
  op

  let tail_min = 1
  foreach dev $tails
    let margin = @n.xd.xcore.{$dev}.nsg13_lv_pmos[vds] - @n.xd.xcore.{$dev}.nsg13_lv_pmos[vdss]
    let margin_mv = 1000*margin
    echo "  $dev $&margin_mv"
    if margin < tail_min
      let tail_min = margin
    end
  end
  let tail_min_mv = 1000*tail_min
  echo "tail_margin_{$case}_mv = $&tail_min_mv"

  * first-stage lower loads and cascodes, second-stage loads
  let load_min = 1
  foreach dev xa0.xmlp xa0.xmcp xb0.xmlp xmcd1b
    let margin = @n.xd.xcore.{$dev}.nsg13_lv_nmos[vds] - @n.xd.xcore.{$dev}.nsg13_lv_nmos[vdss]
    let margin_mv = 1000*margin
    echo "  $dev $&margin_mv"
    if margin < load_min
      let load_min = margin
    end
  end
  let load_min_mv = 1000*load_min
  echo "load_margin_{$case}_mv = $&load_min_mv"

  * tail switch overdrive on the bias line
  let overdrive = @n.xd.xcore.xton0.xmpass.nsg13_lv_nmos[vgs] - @n.xd.xcore.xton0.xmpass.nsg13_lv_nmos[vth]
  let overdrive_mv = 1000*overdrive
  echo "switch_overdrive_{$case}_mv = $&overdrive_mv"
end
rusage totiter
.endc
.end
