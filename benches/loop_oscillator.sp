.subckt loop_oscillator vdd vss fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39
+ fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25
+ fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11
+ fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 coarse6 coarse5 coarse4 coarse3
+ coarse2 coarse1 coarse0 out

* Behavioural oscillator, div2 and counter for the settling run. It reads
* the logic's fine and coarse words as driven and brings out only the
* divided edge, so no oscillator-rate clock runs in the deck. Frequency is the
* fit at the corner (fit_offset, fit_slope and fit_curve about fit_nominal in
* the fine count, fit_coarse_step a coarse code about fit_coarse_code).

* CODE WORDS
Bcount count vss v = ( v(fine0) + v(fine1) + v(fine2) + v(fine3) + v(fine4) + v(fine5) + v(fine6) +
+ v(fine7) + v(fine8) + v(fine9) + v(fine10) + v(fine11) + v(fine12) + v(fine13) + v(fine14) +
+ v(fine15) + v(fine16) + v(fine17) + v(fine18) + v(fine19) + v(fine20) + v(fine21) + v(fine22) +
+ v(fine23) + v(fine24) + v(fine25) + v(fine26) + v(fine27) + v(fine28) + v(fine29) + v(fine30) +
+ v(fine31) + v(fine32) + v(fine33) + v(fine34) + v(fine35) + v(fine36) + v(fine37) + v(fine38) +
+ v(fine39) + v(fine40) + v(fine41) + v(fine42) + v(fine43) + v(fine44) + v(fine45) + v(fine46) +
+ v(fine47) ) / {vdd}
Bcode code vss v = ( 64*v(coarse6) + 32*v(coarse5) + 16*v(coarse4) + 8*v(coarse3) + 4*v(coarse2) +
+ 2*v(coarse1) + 1*v(coarse0) ) / {vdd}

* PHASE
* Phase in oscillator cycles on 1 pF with the current scaled by 1e-12. On
* 1 F the Newton iterations rose two- to five-fold. Neither element is spread
* over corners, and the node has no wire load, because both set the scale.
Bdeviation vss phase i = 1e-12 * (time > {model_start}) * ({fit_offset} + {fit_slope} * v(count)
+ + {fit_curve} * v(count) * v(count) + {fit_coarse_step} * (v(code) - {fit_coarse_code}))
Cphase phase vss 1p
Rphase phase vss 1e15

* DIVIDED EDGE
* The rising edge is where the phase crosses a multiple of the ratio. The
* tanh edge takes about 12 ps from 10 to 90 %, as the reference source's does,
* and leaves through the same 50 ohm and buffer as the reference.
Bdivided raw vss v = {vdd} / 2 * (1 + tanh({model_sharpness} * sin(2 * pi * (({fit_nominal} * time
+ + v(phase)) / {model_ratio} + {model_theta}))))
Rsource raw in 50
xbuf vdd vss in out ref_buf
Cwraw raw vss {cwire*cspread}
Cwin in vss {cwire*cspread}
.ends
