* bias noise as oscillator frequency noise
.include @HEADER@
.include @NETLIST@

Vsupply vdd 0 dc {vdd} ac 1
xbias vdd 0 vdd vbn vbp bias

* The frequency deviation of the ring, in Hz, from the measured gains of its two bias pins.
Bfrequency frequency 0 v = @GAIN_N@ * v(vbn) + @GAIN_P@ * v(vbp)

.control
set sqrnoise
set filetype=ascii
noise v(frequency) vsupply dec @PER_DECADE@ @START@ @STOP@ 1
setplot noise1
write @DATA@
echo deck done
.endc
.end
