* SAHEL quadrature clock generator

* Codes and enables come from the control logic at VDD levels. nsel1 nsel0
* select the divider (00 for N = 10, 01 for 12, 10 for 14). band2..band0
* pick the ring's capacitor bank (code 0 is the fastest band), and
* gain2..gain0 trim the pump in 12% steps. fb_clk is the feedback clock that
* clocks the logic's feedback domain.
.subckt sahel ref_in clk0 clk90 clk180 clk270 nsel0 nsel1 band0 band1 band2
+ gain0 gain1 gain2 dcc_en pump_en preset p25 p75 fast ring_rst win0 win1 late vc_hi vc_lo
+ fb_clk vdd vss

* reference path
Xdcc ref_in dcc_en ref vint vdd vss dcc
Xpfd ref fb up upb dn dnb vdd vss pfd
Xcp up upb dn dnb vctrl pump_en gain0 gain1 gain2 vdd vss cp
Xlf vctrl preset p25 p75 vdd vss lf

* lock window and vctrl window, read by the logic
Xlw up dn win0 win1 late vdd vss lockwin
Xvc vctrl vc_hi vc_lo vreg vdd vss vcomp

* oscillator
Xldo vreg fast vdd vss ldo
Xring vctrl band0 band1 band2 ring_rst n0 n1 n2 n3 n4 n5 n6 n7 vreg vss ring

* output buffers invert, so each phase takes the node opposite it
Xob0 n4 clk0 vdd vss obuf
Xobd1 n1 vdd vss obuf_dummy
Xob2 n6 clk90 vdd vss obuf
Xobd3 n3 vdd vss obuf_dummy
Xob4 n0 clk180 vdd vss obuf
Xobd5 n5 vdd vss obuf_dummy
Xob6 n2 clk270 vdd vss obuf
Xobd7 n7 vdd vss obuf_dummy

* divider buffer on n0, matched dummies on the other seven nodes
Xdb0 n0 dclk vdd vss divbuf
Xdbd1 n1 vdd vss divbuf_dummy
Xdbd2 n2 vdd vss divbuf_dummy
Xdbd3 n3 vdd vss divbuf_dummy
Xdbd4 n4 vdd vss divbuf_dummy
Xdbd5 n5 vdd vss divbuf_dummy
Xdbd6 n6 vdd vss divbuf_dummy
Xdbd7 n7 vdd vss divbuf_dummy

* feedback divider
Xdiv57 dclk nsel0 nsel1 d57 vdd vss div57
Xdiv2 d57 fb fbb vdd vss div2

* feedback clock for the logic, taken from fbb so the detector's fb keeps its load
Xfbbuf fbb fb_clk vdd vss fbbuf
.ends
