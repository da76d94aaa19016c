* {{ID}}
* A bracketed secant search (false position with the Illinois rule) for the bound
* between the far end PASS, where the flop works, and the near end FAIL, where it must
* not. The far end runs first and gives the reference delay. With a guess (PROBING 1)
* the search then tries the guess and probes around it, four times further each step,
* until the probes bracket the bound, and the near end runs only where no probe fails.
* The far end's run has s_step 0, every other run 1.
delete all
let s_pass = {{PASS}}
let s_fail = {{FAIL}}
let s_a = {{ANCHOR}}
let s_lo = s_fail
let s_hi = s_pass
let s_glo = 0
let s_ghi = 0
let s_klo = 0
let s_khi = 0
let s_lotested = 0
let s_hitested = 0
let s_kept = 0
let s_ref = 0
let s_start = 0
let s_step = 1
let s_runs = 0
let s_again = 0
let s_sticky = 0
let s_outcome = 0
let s_width = s_hi - s_lo
let s_probing = {{PROBING}}
let s_probes = 0
let s_guess = {{GUESS}}
let s_probe = {{PROBE}}
let s_last = 0
let s_lastok = 0
let s_atpass = 0
let s_atfail = 0
let s_go = 1
while s_go > 0
  if s_again < 1
    let s_atpass = 0
    let s_atfail = 0
    let s_step = 1
    if s_hitested < 1
      let s_atpass = 1
      let s_step = 0
    end
    if s_atpass < 1
      if s_probing > 0
        let s_x = s_guess
        if s_probes > 0
          let s_x = s_last + s_probe
          if s_lastok > 0
            let s_x = s_last - s_probe
          end
          let s_probe = s_probe * 4
        end
        let s_probes = s_probes + 1
        if s_x <= s_lo
          let s_probing = 0
        end
        if s_x >= s_hi
          let s_probing = 0
        end
      end
      if s_probing < 1
        let s_x = (s_lo + s_hi) / 2
        if s_klo > 0
          if s_khi > 0
            if s_glo > 0
              if s_ghi < 0
                let s_x = s_hi - s_ghi * (s_hi - s_lo) / (s_ghi - s_glo)
                let s_room = {{TOLERANCE}} / 2
                if s_x > s_hi - s_room
                  let s_x = s_hi - s_room
                end
                if s_x < s_lo + s_room
                  let s_x = s_lo + s_room
                end
              end
            end
          end
        end
        if s_lotested < 1
          let s_atfail = 1
        end
      end
    end
    if s_atpass > 0
      let s_x = s_pass
    end
    if s_atfail > 0
      let s_x = s_fail
    end
  end
  if s_width < {{FINE_WIDTH}}
    let s_sticky = 1
  end
  let s_fine = 1
  if s_step > 0
    if s_sticky < 1
      let s_fine = 0
    end
  end
  let s_maxstep = {{MAXSTEP}}
  if s_fine < 1
    let s_maxstep = {{COARSE}}
  end
{{TIMES}}
{{DRIVE}}
  save {{SAVE}}
  tran 1p $&s_stop 0 $&s_maxstep
{{OUTCOME}}
  destroy all
  let s_k = $s_kt
  let s_g = 0
  let s_ok = 0
  let s_near = 0
{{JUDGE}}
  if s_runs = 0
    let s_start = $s_st
  end
  let s_runs = s_runs + 1
  let s_again = 0
  if s_fine < 1
    if s_near > 0
      let s_again = 1
      let s_sticky = 1
    end
  end
  if s_again < 1
    if s_atpass > 0
      let s_ghi = s_g
      let s_khi = s_k
      let s_hitested = 1
      if s_ok < 1
        let s_outcome = 3
        let s_go = 0
      end
    end
    if s_atfail > 0
      let s_glo = s_g
      let s_klo = s_k
      let s_lotested = 1
      if s_ok > 0
        let s_outcome = 2
        let s_go = 0
      end
    end
    if s_atpass < 1
      if s_atfail < 1
        if s_probing > 0
          if s_probes > 1
            if s_ok <> s_lastok
              let s_probing = 0
            end
          end
          let s_last = s_x
          let s_lastok = s_ok
        end
        if s_ok > 0
          let s_hi = s_x
          let s_ghi = s_g
          let s_khi = s_k
          let s_hitested = 1
          if s_kept > 0
            let s_glo = s_glo / 2
          end
          let s_kept = 1
        else
          let s_lo = s_x
          let s_glo = s_g
          let s_klo = s_k
          let s_lotested = 1
          if s_kept < 0
            let s_ghi = s_ghi / 2
          end
          let s_kept = -1
        end
      end
    end
    let s_width = s_hi - s_lo
    if s_go > 0
      if s_lotested > 0
        if s_hitested > 0
          if s_width <= {{TOLERANCE}}
            let s_outcome = 1
            let s_go = 0
          end
        end
      end
    end
  end
  if s_runs >= {{STEPS}}
    let s_go = 0
  end
end
echo "@ {{ID}} value $&s_hi"
echo "@ {{ID}} fail $&s_fail"
echo "@ {{ID}} width $&s_width"
echo "@ {{ID}} outcome $&s_outcome"
echo "@ {{ID}} steps $&s_runs"
echo "@ {{ID}} reference $&s_ref"
echo "@ {{ID}} level_start $&s_start"
