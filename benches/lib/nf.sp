* nf.sp -- noise figure at ftarget from .noise, at the codes the pins hold now.
* NF = total output noise / output noise of the 100 ohm source at 290 K (the specification's
* definition). The fixture's two 50 ohm source resistors are noiseless, so .noise gives the
* macro's own output noise; the source's share is added by calculation: each 50 ohm carries
* 4kT0*50 and reaches the output as the balanced gain A = v(out)/v(gen) does, so the pair
* gives 4kT0*100*|A|^2 (exact for a balanced macro). .noise runs on the default solver (KLU
* breaks it). Prints nf_db; leaves nf_db and nf_a (|A| at ftarget) in the const plot.
.control
setplot const
let nf_db = 0
let nf_a = 0
let nf_src = 0
let nf_tot = 0
ac lin 1 $&ftarget $&ftarget
let nf_a = abs(v(out_p) - v(out_n))/abs(v(gen))
destroy
noise v(out_p,out_n) vgen lin 1 $&ftarget $&ftarget
let nf_src = 4*1.380649e-23*290*100*nf_a^2
let nf_tot = onoise_spectrum^2 + nf_src
let nf_db = 10*log10(nf_tot/nf_src)
destroy
echo "nf_db = $&nf_db"
.endc
