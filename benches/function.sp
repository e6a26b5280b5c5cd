Whole-channel gain at 1 kHz
.include cells/preamp.sp
.include cells/afe.sp
.include benches/cosim/blank_seq_gl.inc
.include benches/cosim/shoal_front_gl.sp
.include benches/electrode.inc
.include benches/channel_fixture.inc

* 1 mV tone on the tissue side, no stimulation
VTIS tis ref SIN(0 1m 1k)
VSTIM stim_drv 0 DC 0
RSTIM stim_drv stim 100

.control
save v(out) v(tis) v(ref) v(xdut.xafe.outp) v(xdut.rst) v(xdut.ser)
tran 2u 13m 0 5u

* tone amplitudes over five periods in RECORD
let window = 5m
let vin = v(tis) - v(ref)
let in_s = vin * sin(2*pi*1k*time)
let in_c = vin * cos(2*pi*1k*time)
let out_s = v(out) * sin(2*pi*1k*time)
let out_c = v(out) * cos(2*pi*1k*time)
meas tran is integ in_s from=8m to=13m
meas tran ic integ in_c from=8m to=13m
meas tran os integ out_s from=8m to=13m
meas tran oc integ out_c from=8m to=13m
let ain = 2/window * sqrt(is^2 + ic^2)
let aout = 2/window * sqrt(os^2 + oc^2)
let gain_db = 20*log10(aout/ain)
meas tran outp_mean avg v(xdut.xafe.outp) from=8m to=13m
meas tran bus_mean avg v(out) from=8m to=13m
echo "gain_db = $&gain_db"
.endc
.end
