Channel power while recording
.include cells/preamp.sp
.include cells/afe.sp
.include benches/cosim/blank_seq_gl.inc
.include benches/cosim/shoal_front_gl.sp
.include benches/electrode.inc
.include benches/channel_fixture.inc

VTIS tis ref DC 0
VSTIM stim_drv 0 DC 0
RSTIM stim_drv stim 100

.control
save v(vsup) v(vdd) v(ibias) i(vsup) v(iovdd) i(viovdd) v(xdut.rst)
tran 2u 6.5m 0 5u

* supplies and bias pin over 1 ms of RECORD, clock running
let psup = -v(vsup) * i(vsup)
meas tran supply_uw avg psup from=5.5m to=6.5m
let piovdd = -v(iovdd) * i(viovdd)
meas tran iovdd_w avg piovdd from=5.5m to=6.5m
meas tran ibias_v avg v(ibias) from=5.5m to=6.5m
let power_uw = supply_uw * 1e6 + iovdd_w * 1e6 + 1u * ibias_v * 1e6
echo "power_uw = $&power_uw"
.endc
.end
