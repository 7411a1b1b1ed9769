* standin_resistive.spice -- a noisy resistive "macro" with the macro's pins, for the NF
* measure's known answer: rload across the input, outputs follow the inputs (noiseless).
* NF = 1 + (T/290)*(100/rload), T the simulation temperature: 3.09 dB for 100 ohm at 27 C.
.subckt susqen in_p in_n out_p out_n en tune2 tune1 tune0 ftune1 ftune0 q3 q2 q1 q0 vdd vss rload=100
rl in_p in_n {rload}
rdc in_p vss 1meg noisy=0
eop out_p vss in_p vss 1
eon out_n vss in_n vss 1
.ends susqen
