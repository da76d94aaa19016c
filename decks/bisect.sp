* {{ID}} bisection
* Plain bisection between the far end PASS and the near end FAIL, each of which runs
* first. With FAR 1 the far end gives the reference delay; with FAR 0 it is REF.
delete all
let b_pass = {{PASS}}
let b_fail = {{FAIL}}
let s_a = {{ANCHOR}}
let b_lo = b_fail
let b_hi = b_pass
let s_ref = {{REF}}
let b_far = {{FAR}}
let b_ends = 0
let b_step = 0
let b_width = b_hi - b_lo
while b_step < {{STEPS}}
  let s_step = 1
  if b_step = 0
    if b_far > 0
      let s_step = 0
    end
  end
  let s_x = (b_lo + b_hi) / 2
  if b_step = 0
    let s_x = b_pass
  end
  if b_step = 1
    let s_x = b_fail
  end
{{TIMES}}
{{DRIVE}}
  save {{SAVE}}
  tran 1p $&s_stop 0 {{MAXSTEP}}
{{OUTCOME}}
  destroy all
  let s_k = $s_kt
  let s_g = 0
  let s_ok = 0
{{JUDGE}}
  if b_step = 0
    if s_ok > 0
      let b_ends = b_ends + 1
    end
  end
  if b_step = 1
    if s_ok < 1
      let b_ends = b_ends + 1
    end
  end
  if b_step > 1
    if s_ok > 0
      let b_hi = s_x
    else
      let b_lo = s_x
    end
  end
  let b_step = b_step + 1
  let b_width = b_hi - b_lo
  if b_step < 3
    if b_ends < b_step
      let b_step = {{STEPS}}
    end
  end
  if b_step > 1
    if b_width <= {{TOLERANCE}}
      let b_step = {{STEPS}}
    end
  end
end
echo "@ {{ID}} value $&b_hi"
echo "@ {{ID}} width $&b_width"
echo "@ {{ID}} bracketed $&b_ends"
