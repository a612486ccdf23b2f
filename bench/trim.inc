* Pedestal trim of vpre, included just after the deck pauses its transient at 1 ns
* ('stop when time > 1n'), because d_cosim can't run an op and a transient in one
* ngspice process. The deck names the CSA input in and the vpre source vvpre.
*
* The first guess comes from the reset operating point, vpre = (Vbase - Vstart) * CF / Cinj
* with Vstart = vrefn + 32 LSB. A converting deck sets code_trim, saves v(vddd) and
* v(code9) to v(code0), and converts 0 pC in cycle 0. Its code is read at 440 ns, in
* tick 11 of cycle 1 after the code is out (425.5 ns) and before the plate steps to vpre
* in tick 16 (478 ns), and moves vpre by (code - 32) LSB * CF / Cinj, so cycle 1 is the
* first trimmed one. A deck may also set start_step_at (see below).
.control

* first guess from the reset operating point
let vbase_v = v(in)[0]
let vpre_guess_v = (vbase_v - 0.2671875) * 9 / 4
alter vvpre dc = vpre_guess_v
print vbase_v vpre_guess_v
delete all
if $?code_trim
  stop when time > 440n
else
  let vpre_v = vpre_guess_v
  print vpre_v
end
resume

if $?code_trim

  * code of the 0 pC cycle
  let last = length(time) - 1
  let high = v(vddd)[last] / 2
  let trim_code = 512 * (v(code9)[last] gt high) + 256 * (v(code8)[last] gt high)
  let trim_code = trim_code + 128 * (v(code7)[last] gt high) + 64 * (v(code6)[last] gt high)
  let trim_code = trim_code + 32 * (v(code5)[last] gt high) + 16 * (v(code4)[last] gt high)
  let trim_code = trim_code + 8 * (v(code3)[last] gt high) + 4 * (v(code2)[last] gt high)
  let trim_code = trim_code + 2 * (v(code1)[last] gt high) + (v(code0)[last] gt high)

  * A clipped code gives the sign of the error only. The tester repeats the step
  * then, but a bench must never get there, so it voids its run.
  if trim_code lt 1
    echo Error: pedestal trim code clipped at 0
  end
  if trim_code gt 1022
    echo Error: pedestal trim code clipped at 1023
  end

  * correction by the code's distance from 32
  let vpre_v = vpre_guess_v + (trim_code - 32) * 0.55 / 1024 * 9 / 4
  alter vvpre dc = vpre_v
  print trim_code vpre_v
  delete all

  * A deck that sets start_step_at moves the start level half an LSB lower at that
  * time, which must fall in ticks 0 to 15 of a cycle.
  if $?start_step_at
    stop when time > $start_step_at
  end
  resume
  if $?start_step_at
    let vpre_lower_v = vpre_v + 0.5 * 0.55 / 1024 * 9 / 4
    alter vvpre dc = vpre_lower_v
    print vpre_lower_v
    delete all
    resume
  end
end
.endc
