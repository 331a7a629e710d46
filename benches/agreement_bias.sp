* bias operating point for the initial state of the whole loop
.include @HEADER@
.include @NETLIST@

Vsupply vdd 0 {vdd}
xbias vdd 0 vdd vbn vbp bias

.control
op
let vbn = v(vbn)
let vbp = v(vbp)
let enb = v(xbias.enb)
let core_n = v(xbias.core_n)
let core_p = v(xbias.core_p)
let source = v(xbias.source)
let sense = v(xbias.sense)
let start = v(xbias.start)
let gate_en = v(xbias.gate_en)
print vbn vbp enb core_n core_p source sense start gate_en
echo deck done
.endc
.end
