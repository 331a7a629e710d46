* ring at one code, with charge kicks into ring1 or offsets on its bias pins
.include @HEADER@
.include @NETLIST@
.options method=trap chgtol=1e-17

Vsupply vdd 0 {vdd}
xbias vdd 0 vdd vbn vbp bias
Voffset_n vbn_pin vbn @OFFSET_N@
Voffset_p vbp_pin vbp @OFFSET_P@
xdco vdd 0 vdd vbn_pin vbp_pin @PORTS@ out dco

* KICKS
* The source names the flattened node, so it reaches the ring node inside xdco.
Ikick 0 xdco.ring1 @KICK@

* NEXT-STAGE LOAD
Nloadp1 div2_in out vdd vdd pmos_rvt nfin=4
Nloadn1 div2_in out 0 0 nmos_rvt nfin=4
Nloadp2 mux_in out vdd vdd pmos_rvt nfin=2
Nloadn2 mux_in out 0 0 nmos_rvt nfin=2
Cout out 0 2f
Cdiv2 div2_in 0 1f
Cmux mux_in 0 1f

.ic v(xdco.ring1)=@VDD@ v(xdco.ring2)=0 v(xdco.ring3)=@VDD@
.save v(out) @SAVED@
.control
tran 1p @STOP@ 0 @STEP@
wrdata @DATA@ v(out) @SAVED@
echo deck done
.endc
.end
