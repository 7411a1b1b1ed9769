* trim.sp -- the Susqen trim, written once and included by every bench that needs codes.
*
* Contract with the including deck:
*  - code pins are driven from DC sources vtune2 vtune1 vtune0 vftune1 vftune0 vq3 vq2 vq1
*    vq0 through 1 kohm each; this script changes them with `alter` only (no reset, no re-parse), so one
*    run keeps one mismatch sample;
*  - the generator is `vgen` (AC 1 V EMF, node gen); the outputs are out_p/out_n;
*  - the fixture sets `.csparam vhi = {vdd}` (the code pins' high level) and tr_full = 0; the
*    deck sets, before including this file, the vector ftarget (Hz), and tr_full = 1 where it
*    needs the full last sweep.
* The search (every row is after trim):
*  1. q = 0: the tune word (T = 4*tune + ftune, 0 to 31) whose peak lies nearest the target:
*     the coarse words 4*tune (ftune = 0), then the words about the nearest of them (a word
*     measured earlier wins a tie);
*  2. that word: raise q from 0 upward (AC cannot see an unstable code) to the lowest
*     code with rejection >= 10 dB at both 200 MHz offsets, with a guard of tr_guard = 0.2 dB:
*     the main function's row is judged on a transient spectrum, which reads up to 0.2 dB
*     below the AC rejection at the same codes (the plan's agreement bound, the project's row
*     function_wake_short); without the guard a trim landing at 10.03 dB in AC gave 9.98 dB
*     in the function bench at ss_hot (the failure notes, 29);
*  3. re-pick the word at that q (as in step 1); if it moved, redo step 2 once;
*  4. leave the pins at the codes found and print the word and q_code; where no q meets,
*     the q with the best worse-side rejection is kept (the row then fails on its figure).
* Sweeps (AC, gain in dB from the available voltage v(gen)/2 to v(out_p) - v(out_n)):
*  - a peak: 1.4 to 2.4 GHz in 20 MHz steps, then 2 MHz steps over +-20 MHz about the largest,
*    refined by a parabola through the three points around the largest; a word walked to from
*    a measured one: 2 MHz steps from that word's peak over a step toward the target (50 MHz,
*    160 MHz in coarse steps), the same points and parabola;
*  - rejection in the q search: three points, the target and the target -+ 200 MHz;
*  - at the trimmed codes, one last sweep: with tr_full = 1 (the band benches), 1.4 to 2.4 GHz
*    in 2 MHz steps (the target and both offsets are grid points) for gain, peak (same
*    parabola), rejection and the callers' S11; otherwise the three points of the q search.
* Every vector is recomputed (not `meas`) on each sweep, so no stale value survives a loop
* turn.
* Leaves: tune_word, tune_code (its coarse part), ftune_code (its fine part), q_code, tr_gdb0 (gain at target, dB), tr_fpk (Hz), tr_rlo, tr_rhi (dB),
* tr_ok (1 when the rejection met), and the last AC plot at the trimmed codes.
.control
setplot const
* every state vector lives in the const plot, created before the first sweep, so that
* destroying each sweep's plot keeps them
let tr_fstart = 1.4e9
let tr_fstep = 2e6
let tr_it = floor((ftarget - tr_fstart)/tr_fstep + 0.5)
let tr_noff = floor(200e6/tr_fstep + 0.5)
let tr_flo = ftarget - 200e6
let tr_fhi = ftarget + 200e6
let tr_f0 = 0
let tr_f1 = 0
let tr_tc = 0
let tr_qc = 0
let tr_tbest = 0
let tr_tsel = 0
let tr_pass = 0
let tr_b0 = 0
let tr_b1 = 0
let tr_b2 = 0
let tr_b3 = 0
let tr_b4 = 0
let tr_step = 0
let tr_dir = 0
let tr_anchor = 0
let tr_span = 0
let tr_nw = 0
let tr_two = 0
let tr_nfine = 0
let tr_walk = 0
let tr_near = 0
let tr_v = 0
let tr_besterr = 1e12
let tr_g = 0
let tr_gmax = 0
let tr_ix = 0
let tr_fpk = 0
let tr_fbest = 0
let tr_y0 = 0
let tr_y1 = 0
let tr_y2 = 0
let tr_den = 0
let tr_err = 0
let tr_moved = 1
let tr_qbest = 0
let tr_rbest = -1e12
let tr_ok = 0
let tr_rlo = 0
let tr_rhi = 0
let tr_rw = 0
let tr_gdb0 = 0
let tr_guard = 0.2
let tune_word = 0
let tune_code = 0
let ftune_code = 0
let q_code = 0
dowhile tr_pass lt 2
  * --- steps 1 and 3: the tune word nearest the target at the present q ---
  let tr_b3 = floor(tr_qc/8)
  let tr_b2 = floor((tr_qc - 8*tr_b3)/4)
  let tr_b1 = floor((tr_qc - 8*tr_b3 - 4*tr_b2)/2)
  let tr_b0 = tr_qc - 8*tr_b3 - 4*tr_b2 - 2*tr_b1
  let tr_v = tr_b3*vhi
  alter vq3 dc = $&tr_v
  let tr_v = tr_b2*vhi
  alter vq2 dc = $&tr_v
  let tr_v = tr_b1*vhi
  alter vq1 dc = $&tr_v
  let tr_v = tr_b0*vhi
  alter vq0 dc = $&tr_v
  let tr_besterr = 1e12
  * the peaks fall as the word rises, so the distance to the target falls to one least word
  * and rises after it: walk toward the target while the peak comes nearer, an ac (and its
  * operating point, the trim's main cost) a word. Step 1 walks the coarse words from the
  * middle, then the words about the nearest of them; step 3 walks from the word found.
  let tr_tc = 16
  let tr_step = 4
  if tr_pass gt 0
    let tr_tc = tr_tsel
    let tr_step = 1
  end
  let tr_dir = 0
  let tr_nfine = 0
  let tr_anchor = 0
  let tr_walk = 1
  dowhile tr_walk gt 0
    let tr_b4 = floor(tr_tc/16)
    let tr_b3 = floor((tr_tc - 16*tr_b4)/8)
    let tr_b2 = floor((tr_tc - 16*tr_b4 - 8*tr_b3)/4)
    let tr_b1 = floor((tr_tc - 16*tr_b4 - 8*tr_b3 - 4*tr_b2)/2)
    let tr_b0 = tr_tc - 16*tr_b4 - 8*tr_b3 - 4*tr_b2 - 2*tr_b1
    let tr_v = tr_b4*vhi
    alter vtune2 dc = $&tr_v
    let tr_v = tr_b3*vhi
    alter vtune1 dc = $&tr_v
    let tr_v = tr_b2*vhi
    alter vtune0 dc = $&tr_v
    let tr_v = tr_b1*vhi
    alter vftune1 dc = $&tr_v
    let tr_v = tr_b0*vhi
    alter vftune0 dc = $&tr_v
    * a word walked to from one already measured: one sweep on the 2 MHz grid over a step
    * beyond that word's peak; the two sweeps below where its largest point is at an end
    let tr_two = 1
    if tr_anchor gt 0
      let tr_span = 50e6 + 110e6*(tr_step gt 1)
      let tr_f0 = tr_anchor - 4e6 - (tr_dir gt 0)*tr_span
      let tr_f0 = tr_fstart + floor((tr_f0 - tr_fstart)/tr_fstep)*tr_fstep
      let tr_nw = floor((tr_span + 8e6)/tr_fstep) + 1
      let tr_f1 = tr_f0 + (tr_nw - 1)*tr_fstep
      ac lin $&tr_nw $&tr_f0 $&tr_f1
      let tr_g = db(abs(v(out_p) - v(out_n))/(abs(v(gen))/2))
      let tr_gmax = vecmax(tr_g)
      let tr_ix = vecmax((tr_g ge tr_gmax) * vector(length(tr_g)))
      if (tr_ix gt 0) and (tr_ix lt length(tr_g) - 1)
        let tr_two = 0
      else
        destroy
      end
    end
    if tr_two gt 0
      ac lin 51 1.4e9 2.4e9
      let tr_g = db(abs(v(out_p) - v(out_n))/(abs(v(gen))/2))
      let tr_gmax = vecmax(tr_g)
      let tr_ix = vecmax((tr_g ge tr_gmax) * vector(length(tr_g)))
      let tr_f0 = tr_fstart + tr_ix*20e6 - 20e6
      let tr_f1 = tr_f0 + 40e6
      destroy
      ac lin 21 $&tr_f0 $&tr_f1
      let tr_g = db(abs(v(out_p) - v(out_n))/(abs(v(gen))/2))
      let tr_gmax = vecmax(tr_g)
      let tr_ix = vecmax((tr_g ge tr_gmax) * vector(length(tr_g)))
    end
    let tr_fpk = tr_f0 + tr_ix*tr_fstep
    if (tr_ix gt 0) and (tr_ix lt length(tr_g) - 1)
      let tr_y0 = tr_g[tr_ix - 1]
      let tr_y1 = tr_g[tr_ix]
      let tr_y2 = tr_g[tr_ix + 1]
      let tr_den = tr_y0 - 2*tr_y1 + tr_y2
      if tr_den lt 0
        let tr_fpk = tr_fpk + 0.5*(tr_y0 - tr_y2)/tr_den*tr_fstep
      end
    end
    destroy
    let tr_err = abs(tr_fpk - ftarget)
    let tr_near = 0
    if tr_err lt tr_besterr
      let tr_near = 1
      let tr_besterr = tr_err
      let tr_tbest = tr_tc
      let tr_fbest = tr_fpk
    end
    let tr_anchor = tr_fbest
    if tr_step eq 1
      let tr_nfine = tr_nfine + 1
    end
    * a peak above the target asks for a higher word
    if tr_dir eq 0
      let tr_dir = 2*(tr_fbest gt ftarget) - 1
    end
    let tr_tc = tr_tbest + tr_dir*tr_step
    if tr_near eq 0
      let tr_tc = -1
    end
    if (tr_pass eq 0) and (tr_step eq 4) and ((tr_tc lt 0) or (tr_tc gt 31))
      * the coarse walk ends: the words about the nearest coarse word, toward the target
      let tr_step = 1
      let tr_dir = 2*(tr_fbest gt ftarget) - 1
      let tr_tc = tr_tbest + tr_dir
    end
    if (tr_tc lt 0) or (tr_tc gt 31) or ((tr_pass eq 0) and (tr_nfine ge 3))
      let tr_walk = 0
    end
  end
  let tr_moved = 1
  if tr_pass gt 0
    if tr_tbest eq tr_tsel
      let tr_moved = 0
    end
  end
  let tr_tsel = tr_tbest
  let tr_b4 = floor(tr_tsel/16)
  let tr_b3 = floor((tr_tsel - 16*tr_b4)/8)
  let tr_b2 = floor((tr_tsel - 16*tr_b4 - 8*tr_b3)/4)
  let tr_b1 = floor((tr_tsel - 16*tr_b4 - 8*tr_b3 - 4*tr_b2)/2)
  let tr_b0 = tr_tsel - 16*tr_b4 - 8*tr_b3 - 4*tr_b2 - 2*tr_b1
  let tr_v = tr_b4*vhi
  alter vtune2 dc = $&tr_v
  let tr_v = tr_b3*vhi
  alter vtune1 dc = $&tr_v
  let tr_v = tr_b2*vhi
  alter vtune0 dc = $&tr_v
  let tr_v = tr_b1*vhi
  alter vftune1 dc = $&tr_v
  let tr_v = tr_b0*vhi
  alter vftune0 dc = $&tr_v
  * --- step 2: q upward to the lowest code meeting 10 dB on both sides ---
  if tr_moved gt 0
    let tr_qc = 0
    let tr_qbest = 0
    let tr_rbest = -1e12
    let tr_ok = 0
    dowhile (tr_qc lt 16) and (tr_ok eq 0)
      let tr_b3 = floor(tr_qc/8)
      let tr_b2 = floor((tr_qc - 8*tr_b3)/4)
      let tr_b1 = floor((tr_qc - 8*tr_b3 - 4*tr_b2)/2)
      let tr_b0 = tr_qc - 8*tr_b3 - 4*tr_b2 - 2*tr_b1
      let tr_v = tr_b3*vhi
      alter vq3 dc = $&tr_v
      let tr_v = tr_b2*vhi
      alter vq2 dc = $&tr_v
      let tr_v = tr_b1*vhi
      alter vq1 dc = $&tr_v
      let tr_v = tr_b0*vhi
      alter vq0 dc = $&tr_v
      ac lin 3 $&tr_flo $&tr_fhi
      let tr_g = db(abs(v(out_p) - v(out_n))/(abs(v(gen))/2))
      let tr_rlo = tr_g[1] - tr_g[0]
      let tr_rhi = tr_g[1] - tr_g[2]
      let tr_rw = tr_rlo
      if tr_rhi lt tr_rw
        let tr_rw = tr_rhi
      end
      if tr_rw gt tr_rbest
        let tr_rbest = tr_rw
        let tr_qbest = tr_qc
      end
      if tr_rw ge 10 + tr_guard
        let tr_ok = 1
        let tr_qbest = tr_qc
      end
      destroy
      let tr_qc = tr_qc + 1
    end
    let tr_qc = tr_qbest
  end
  let tr_pass = tr_pass + 1
  if tr_moved eq 0
    let tr_pass = 2
  end
end
* --- step 4: leave the pins at the codes found, one last sweep for the callers ---
let tr_b3 = floor(tr_qc/8)
let tr_b2 = floor((tr_qc - 8*tr_b3)/4)
let tr_b1 = floor((tr_qc - 8*tr_b3 - 4*tr_b2)/2)
let tr_b0 = tr_qc - 8*tr_b3 - 4*tr_b2 - 2*tr_b1
let tr_v = tr_b3*vhi
alter vq3 dc = $&tr_v
let tr_v = tr_b2*vhi
alter vq2 dc = $&tr_v
let tr_v = tr_b1*vhi
alter vq1 dc = $&tr_v
let tr_v = tr_b0*vhi
alter vq0 dc = $&tr_v
if tr_full gt 0
  ac lin 501 1.4e9 2.4e9
  let tr_g = db(abs(v(out_p) - v(out_n))/(abs(v(gen))/2))
  let tr_gdb0 = tr_g[tr_it]
  let tr_rlo = tr_g[tr_it] - tr_g[tr_it - tr_noff]
  let tr_rhi = tr_g[tr_it] - tr_g[tr_it + tr_noff]
  let tr_gmax = vecmax(tr_g)
  let tr_ix = vecmax((tr_g ge tr_gmax) * vector(length(tr_g)))
  let tr_fpk = tr_fstart + tr_ix*tr_fstep
  if (tr_ix gt 0) and (tr_ix lt length(tr_g) - 1)
    let tr_y0 = tr_g[tr_ix - 1]
    let tr_y1 = tr_g[tr_ix]
    let tr_y2 = tr_g[tr_ix + 1]
    let tr_den = tr_y0 - 2*tr_y1 + tr_y2
    if tr_den lt 0
      let tr_fpk = tr_fpk + 0.5*(tr_y0 - tr_y2)/tr_den*tr_fstep
    end
  end
else
  ac lin 3 $&tr_flo $&tr_fhi
  let tr_g = db(abs(v(out_p) - v(out_n))/(abs(v(gen))/2))
  let tr_gdb0 = tr_g[1]
  let tr_rlo = tr_g[1] - tr_g[0]
  let tr_rhi = tr_g[1] - tr_g[2]
  * the peak: that of the chosen word in the last tune pass (at the q of that pass)
  let tr_fpk = tr_fbest
end
let tune_word = tr_tsel
let tune_code = floor(tr_tsel/4)
let ftune_code = tr_tsel - 4*tune_code
let q_code = tr_qc
echo "trim: target $&ftarget Hz, word $&tune_word, q $&q_code, ok $&tr_ok"
.endc
