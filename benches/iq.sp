* cdet iq bench: quiescent current with TRIG low, where the auto-zero is closed
vdd vdd 0 {vdd}
vtrig trig 0 0
xdut vdd 0 vlog trig req cdet

* stand-in for the idle rca8 on VLOG until its layout exists; its schematic leaks 0.6 to 1.0 nA at tt
vsense vlog vlog_load 0
iload vlog_load 0 {iload}
cload vlog_load 0 1p
.param iload = 1n

.control
tran 10n 20u
meas tran i_vdd avg i(vdd) from=19u to=20u
meas tran i_vlog avg i(vsense) from=19u to=20u
meas tran amp_out_idle_v avg v(xdut.amp_out) from=19u to=20u
let iq = (-i_vdd - i_vlog) * 1e9
echo "iq_na = $&iq"
.endc
.end
