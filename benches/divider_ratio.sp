* divider_ratio: ratio error of the drawn divider in both ranges
* ---------------------------------------------------------------------------
* divider_ratio.sp    Rtotal/Rsense of ranges H and L against 100 and 20
* ---------------------------------------------------------------------------
* The outputs are driven 1.5 V apart about mid-supply. The feedback ports
* are open, as the pair gates load them with no DC current, so each reads
* its sense tap through the selected range switch.

* ---------------------------------------------------------------------------
* Supply, outputs and range select
* ---------------------------------------------------------------------------
.param range_l = 0

Vdd     vdd     0   {vdd}
Voutp   outp    0   {vdd/2 + 0.75}
Voutn   outn    0   {vdd/2 - 0.75}
Vh      h       0   {vdd*(1 - range_l)}
Vhb     hb      0   {vdd*range_l}
Vl      l       0   {vdd*range_l}
Vlb     lb      0   {vdd*(1 - range_l)}

XDUT outp outn fb_p fb_n cm h hb l lb vdd 0 feedback_divider

.control
op
let ratio = (v(outp) - v(outn))/(v(fb_p) - v(fb_n))
let error_h = 100*(ratio/100 - 1)
set error_h = "$&error_h"

* range L, same mismatch sample
alterparam range_l = 1
reset
op
let ratio = (v(outp) - v(outn))/(v(fb_p) - v(fb_n))
let error_l = 100*(ratio/20 - 1)

echo "ratio_h = $error_h"
echo "ratio_l = $&error_l"
.endc

.end
