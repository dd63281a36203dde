* trim pins at the production code of the corner's process

* signoff passes a deck no process name, and every corner has its own supply,
* so the supply picks the code that the trim bench found for that process
.include trim_codes.spice
.param trim_code={vdd < 1.71 ? trim_code_ss : vdd > 1.89 ? trim_code_ff : trim_code_tt}

* a run given trim_code as a parameter (signoff sim --at trim_code=N, as the sweep
* does) gets that code, because signoff writes the parameters after the deck and
* ngspice keeps the last definition of a parameter, with every use following it
.param trim_bit0={trim_code - 2*floor(trim_code/2)}
.param trim_bit1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2={floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit3={floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_bit4={floor(trim_code/16) - 2*floor(trim_code/32)}

* code in the log
.csparam trim_code={trim_code}
.control
print trim_code
.endc

* each pin through 1 kohm to the supply node or to ground
rtrimh0 vdd trim0 {trim_bit0 > 0.5 ? 1k : 1g}
rtriml0 0 trim0 {trim_bit0 > 0.5 ? 1g : 1k}
rtrimh1 vdd trim1 {trim_bit1 > 0.5 ? 1k : 1g}
rtriml1 0 trim1 {trim_bit1 > 0.5 ? 1g : 1k}
rtrimh2 vdd trim2 {trim_bit2 > 0.5 ? 1k : 1g}
rtriml2 0 trim2 {trim_bit2 > 0.5 ? 1g : 1k}
rtrimh3 vdd trim3 {trim_bit3 > 0.5 ? 1k : 1g}
rtriml3 0 trim3 {trim_bit3 > 0.5 ? 1g : 1k}
rtrimh4 vdd trim4 {trim_bit4 > 0.5 ? 1k : 1g}
rtriml4 0 trim4 {trim_bit4 > 0.5 ? 1g : 1k}
