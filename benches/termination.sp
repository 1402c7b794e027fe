* termination testbench
* cells: termination pad
.param vt_sigma=0

* drive the receiving end from a 50 ohm line, termination and pad on their own current senses
Vline source 0 dc 0 ac 1
Rline source node 50
Vsense_term node term_in 0
Vsense_pad node pad_in 0
Xterm term_in 0 termination
Xpad pad_in 0 pad

.ac lin 1 8g 8g
.control
run

* print the impedance of the termination alone and of the whole receiving end at 8 GHz
let z = v(node)/i(vsense_term)
let magnitude = mag(z)
let phase = ph(z)*180/pi
let resistance = real(z)
let end_z = v(node)/(i(vsense_term) + i(vsense_pad))
let end_magnitude = mag(end_z)
echo "termination.z_8ghz_ohm = $&magnitude"
echo "termination.phase_8ghz_deg = $&phase"
echo "termination.r_ohm = $&resistance"
echo "termination.end_z_8ghz_ohm = $&end_magnitude"
.endc
