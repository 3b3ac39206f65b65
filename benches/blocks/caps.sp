Kauvet blocks: integrator 1's capacitors, from AC currents at 1 kHz
.include HEADER
.include NETLIST

Vsupply vdd 0 {vdd}
Vrefp vrefp 0 1.35
Vrefn vrefn 0 0.45
Vhigh high 0 {vdd}

* Cs1 is what couples the sampled plate (sp, on vcmi in phase 1) to the input plate, read with
* vcmi driven in phase 1.
Vcmi1 vcmi1 0 0.45 ac 1
Vinp1 inp1 0 0.9
Vinn1 inn1 0 0.9
Vout1 out1 0 {vdd/2}
xphase1 vdd 0 inp1 inn1 vrefp vrefn vcmi1 vrefn vrefn out1 out1 high high 0 0 0 high
+ 0 high 0 high 0 0 0 integrator1

* Cf1 and the parasitic capacitance are read in phase 2 with the bit at 1, one summing node
* driven in each copy. The output's source carries what couples to Cf1's far plate, and the
* rest of the summing node's current, less Cs1, is its parasitic capacitance. Capacitance
* between fp and bp counts as parasitic, because fp stays on the summing node in both phases.
Vcmi2 vcmi2 0 0.45
Vinp2 inp2 0 0.9
Vxnp xnp 0 0.45 ac 1
Voutp outp 0 {vdd/2}
Vquietn quietn 0 {vdd/2}
xphase2p vdd 0 inp2 inp2 vrefp vrefn vcmi2 vcmi2 xnp outp quietn 0 0 high high high 0
+ high 0 0 high 0 0 0 integrator1
Vxpn xpn 0 0.45 ac 1
Voutn outn 0 {vdd/2}
Vquietp quietp 0 {vdd/2}
xphase2n vdd 0 inp2 inp2 vrefp vrefn vcmi2 xpn vcmi2 quietp outn 0 0 high high high 0
+ high 0 0 high 0 0 0 integrator1

.control
ac lin 1 1e3 1e3
let w = 2*pi*1e3
let csp = abs(imag(i(vinp1)))/w
let csn = abs(imag(i(vinn1)))/w
let cfp = abs(imag(i(voutp)))/w
let cfn = abs(imag(i(voutn)))/w
let cpp = abs(imag(i(vxnp)))/w - csp - cfp
let cpn = abs(imag(i(vxpn)))/w - csn - cfn
let cs1 = (csp + csn)/2
let cf1 = (cfp + cfn)/2
let cp1 = (cpp + cpn)/2
echo "cs1_f = $&cs1"
echo "cf1_f = $&cf1"
echo "cp1_f = $&cp1"
echo "cs1_p_f = $&csp"
echo "cs1_n_f = $&csn"
echo "cp1_p_f = $&cpp"
echo "cp1_n_f = $&cpn"
.endc
.end
