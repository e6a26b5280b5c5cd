* stab stub
* Two-pole loop of tests/cases/stab_tian_known.sp, broken at OUTA, with the
* transconductance chosen by the ser and rst settings.
.param ser=1 rst=0 gm_record=1m gm_reset=3m gm_open=2m
G1 outa 0 n 0 {ser*(1-rst)*gm_record + ser*rst*gm_reset + (1-ser)*rst*gm_open}
R1 outa 0 100k
C1 outa 0 10p
VINJ outa outp DC 0 AC 0
IINJ 0 outa DC 0 AC 0
R2 outp n 50k
R3 n 0 20k
C3 n 0 5p

* follower of the pad guard: gain gm_guard times 1 MOhm, poles at 159 kHz and 15.9 MHz,
* and no gain outside the recording setting
.param gm_guard=100u
VREF ref 0 DC 0
VGIN refg ref DC 0 AC 0
GA ga 0 guard refg {gm_guard*ser*(1-rst)}
RA ga 0 1meg
CA ga 0 1p
EB gb 0 ga 0 1
RB gb guard 10k
CB guard 0 1p
