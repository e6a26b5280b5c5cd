* divider stub
* The tail current is base + slope * code on the swept VCODE, through VTAIL, with a bow of
* bow amperes at code 16 alone.
.param base=62.5p slope=2.5p bow=0
VCODE code 0 DC 0.5
BTAIL tail 0 I = {base} + {slope} * floor(v(code)) + {bow} * (floor(v(code)) == 16)
VTAIL tail_div tail DC 0
RTAIL tail_div 0 1
