Preamplifier gain
.include cells/preamp.sp
.include cells/afe.sp
.include benches/afe_fixture.inc

* pad source, low impedance, returned to REF
VSIG src ref DC 0 AC 1
RSIG src pad 50

.control
ac dec 20 10 200k

* response for the plots
wrdata ac_response.txt v(xdut.outp)

meas ac gain_1k_db find vdb(xdut.outp) at=1k
meas ac bus_1k_db find vdb(out) at=1k
meas ac gain_100_db find vdb(xdut.outp) at=100
meas ac gain_10k_db find vdb(xdut.outp) at=10k
.endc
.end
