tian check
G1 a 0 n 0 1m
R1 a 0 100k
C1 a 0 10p
VINJ a x DC 0 AC 0
IINJ 0 a DC 0 AC 0
R2 x n 50k
R3 n 0 20k
C3 n 0 5p
.control
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 1k 1g
set vplot = $curplot
let v1 = v(a)
let i1 = i(vinj)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1k 1g
let v2 = v(a)
let i2 = i(vinj)
let loop = -1/(1 - 1/(2*({$vplot}.i1*v2 - {$vplot}.v1*i2) + {$vplot}.v1 + i2))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac fcross when loop_db=0 fall=1
meas ac phcross find loop_ph at=fcross
meas ac t0 find loop_db at=1k
let margin = 180 + phcross
echo "margin = $&margin"
set setting = record
echo "pm_deg_$setting = $&margin"
.endc
.end
