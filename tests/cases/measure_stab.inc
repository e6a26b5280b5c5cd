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
