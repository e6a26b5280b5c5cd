Input-referred noise with the electrode
.include cells/preamp.sp
.include cells/afe.sp
.include benches/afe_fixture.inc
.include benches/electrode.inc

* tissue source returned to REF
VTIS tis ref DC 0 AC 1
XEL tis pad electrode diode_noise=1

.control
* band noise, tissue to OUTP, with per-device totals
noise v(xdut.outp) vtis lin 491 100 5k 1

* input-referred density for the plots
setplot noise1
wrdata noise_density.txt inoise_spectrum

setplot noise2
let vin_rms_uv = inoise_total * 1e6
echo "vin_rms_uv = $&vin_rms_uv"
print all > noise_devices.txt
.endc
.end
