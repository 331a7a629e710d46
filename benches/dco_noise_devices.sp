* ring device noise into ring1 at sampled bias points
.include @HEADER@
.include @NETLIST@

Vsupply vdd 0 {vdd}
Vbn vbn 0 dc 0
Vbp vbp 0 dc 0
xdco vdd 0 vdd vbn vbp @PORTS@ out dco

* HELD RING NODES
* The noise output is the current into ring1 with every ring node held, read
* as a voltage across a 1 ohm transresistance.
Vring1 xdco.ring1 0 dc 0
Vring2 xdco.ring2 0 dc 0
Vring3 xdco.ring3 0 dc 0 ac 1
Hsense sense 0 Vring1 1

* HELD STACK NODES
* Each stack node is set to its sampled voltage through 1 MH, which holds the
* bias at DC and leaves the node free at every noise frequency.
@STACK@

Cout out 0 2f

.control
set sqrnoise
set filetype=ascii
@SWEEP@
echo deck done
.endc
.end
