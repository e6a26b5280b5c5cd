Power-up settling
.include cells/preamp.sp
.include cells/afe.sp
.include benches/cosim/blank_seq_gl.inc
.include benches/cosim/shoal_front_gl.sp
.include benches/electrode.inc
.include benches/channel_fixture.inc

* lowest trim code, where the picoamp nodes are slowest
.param code=0 trst=21u
VTIS tis ref DC 0
VSTIM stim_drv 0 DC 0
RSTIM stim_drv stim 100

.control
save v(vdd) v(xdut.xafe.outp) v(xdut.xafe.xpre.x) v(xdut.xafe.xpre.itail) v(ref) v(xdut.rst) v(xdut.fast)
tran 2u 12m 0 5u

* final level and last excursion beyond 10 mV
meas tran outp_final avg v(xdut.xafe.outp) from=11.5m to=12m
let outside = abs(v(xdut.xafe.outp) - $&outp_final) > 10m
let tlast = vecmax(time * outside)
let settle_ms = (tlast - 21u) * 1e3
if settle_ms < 0
  let settle_ms = 0
end
echo "settle_ms = $&settle_ms"

* end of INIT and the tail node then
let rst_mid = v(xdut.rst) - 0.5 * v(vdd)
meas tran init_end_s when rst_mid=0 fall=1 from=100u
meas tran ref_v find v(ref) at=1m
.endc
.end
