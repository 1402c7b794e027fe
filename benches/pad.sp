* pad testbench
* cells: pad termination
.param vt_sigma=0

* drive the receiving end from a 50 ohm line, pad and termination on their own current senses
Vline source 0 dc 0 ac 1
Rline source node 50
Vsense_pad node pad_in 0
Vsense_term node term_in 0
Xpad pad_in 0 pad
Xterm term_in 0 termination

.ac lin 1 8g 8g
.control
run

* print the impedance of the pad alone at 8 GHz
let z = v(node)/i(vsense_pad)
let magnitude = mag(z)
let phase = ph(z)*180/pi
let capacitance = -1e15/(2*pi*8e9*imag(z))
echo "pad.z_8ghz_ohm = $&magnitude"
echo "pad.phase_8ghz_deg = $&phase"
echo "pad.c_ff = $&capacitance"
.endc
