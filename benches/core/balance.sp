* balance -- the drawn core's two tank nodes, capacitance to ground, at tune words 0 and 31
* (design review R7: supply ripple reaches the tank as common mode through the coils, and any
* difference between the nodes' capacitance to ground turns it into signal).
* Both tank nodes are driven by the same AC voltage (common mode, DC at vdd as the coils hold
* them), so the capacitance across the tank carries no current and each node's current is its
* own admittance to the AC grounds (vdd, vss, the pins): C_node = Im(I)/(w V).
* Prints c_tp_ff_tuneN, c_tn_ff_tuneN and cbal_ff_tuneN = |C_tp - C_tn| for N = 0 and 31, and
* cbal_ff, the larger of the two (the row). Pair off (q = 0), enabled, vbn from 50 uA.
.param fmeas=1.9e9
vtp tp 0 dc {vdd} ac 1
vtn tn 0 dc {vdd} ac 1
vvdd vdd 0 {vdd}
ibn vdd vbn 50u
vt2 tune2 0 0
vt1 tune1 0 0
vt0 tune0 0 0
vf1 ftune1 0 0
vf0 ftune0 0 0
vq3 q3 0 0
vq2 q2 0 0
vq1 q1 0 0
vq0 q0 0 0
ven en 0 {vdd}
xdut tp tn tune2 tune1 tune0 ftune1 ftune0 q3 q2 q1 q0 vbn en vdd 0 sqn_core
.csparam vhi = {vdd}
.csparam fmeas = {fmeas}
.control
setplot const
let cbal_ff = 0
let k = 0
dowhile k lt 2
  let code = 31*k
  let v = vhi*k
  alter vt2 dc = $&v
  alter vt1 dc = $&v
  alter vt0 dc = $&v
  alter vf1 dc = $&v
  alter vf0 dc = $&v
  ac lin 1 $&fmeas $&fmeas
  let ctp = -imag(i(vtp))/(2*pi*fmeas)*1e15
  let ctn = -imag(i(vtn))/(2*pi*fmeas)*1e15
  let cb = abs(ctp - ctn)
  echo "c_tp_ff_tune$&code = $&ctp"
  echo "c_tn_ff_tune$&code = $&ctn"
  echo "cbal_ff_tune$&code = $&cb"
  if cb gt cbal_ff
    let cbal_ff = cb
  end
  destroy
  let k = k + 1
end
echo "cbal_ff = $&cbal_ff"
.endc
.end
