* cdet iq bench: quiescent current with TRIG low
vdd vdd 0 {vdd}
vtrig trig 0 0
xdut vdd 0 vlog trig req cdet

* stand-in for the idle logic stage on VLOG until rca8 is built
vsense vlog vlog_load 0
iload vlog_load 0 {iload}
cload vlog_load 0 1p
.param iload = 12n

.control
tran 10n 20u
meas tran i_vdd avg i(vdd) from=19u to=20u
meas tran i_vlog avg i(vsense) from=19u to=20u
let iq = (-i_vdd - i_vlog) * 1e9
echo "iq_na = $&iq"
.endc
.end
