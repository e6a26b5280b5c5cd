Input-referred supply rejection
.include cells/preamp.sp
.include cells/afe.sp
.include benches/afe_fixture.inc

* pad source returned to REF
VSIG src ref DC 0 AC 0
RSIG src pad 50

.control
* pad to OUTP
alter vsig acmag=1
alter vsup acmag=0
ac dec 20 100 200k
set sigplot = $curplot
let gsig = mag(v(xdut.outp))

* supply to OUTP
alter vsig acmag=0
alter vsup acmag=1
ac dec 20 100 200k
let gsup = mag(v(xdut.outp))

* REF's own ripple, relative to the supply's
meas ac ref_ripple_5k_db find vdb(ref) at=5k

* input-referred rejection
let psrr_db = 20*log10({$sigplot}.gsig/gsup)
wrdata psrr_response.txt psrr_db
meas ac psrr_min_db min psrr_db from=100 to=5k
meas ac psrr_100k_db find psrr_db at=100k
meas ac psrr_1k_db find psrr_db at=1k
.endc
.end
