* {{ID}} middle test
* The far end, which gives the reference delay (FIRST 0; a kind judged on a level skips
* it with FIRST 1), then a constraint the floor above the table's value at a grid
* cell's middle, which must work, and one the floor below it, which must not.
delete all
let s_pass = {{PASS}}
let s_a = {{ANCHOR}}
let s_ref = 0
let m_step = {{FIRST}}
let m_far = 1
let m_above = 0
let m_below = 0
let m_start = 0
while m_step < 3
  let s_step = 1
  let s_x = s_pass
  if m_step = 0
    let s_step = 0
  end
  if m_step = 1
    let s_x = {{ABOVE}}
  end
  if m_step = 2
    let s_x = {{BELOW}}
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
  let s_near = 0
{{JUDGE}}
  if m_step = {{FIRST}}
    let m_start = $s_st
  end
  if m_step = 0
    let m_far = s_ok
    if s_ok < 1
      let m_step = 3
    end
  end
  if m_step = 1
    let m_above = s_ok
  end
  if m_step = 2
    let m_below = s_ok
  end
  let m_step = m_step + 1
end
echo "@ {{ID}} far $&m_far"
echo "@ {{ID}} above $&m_above"
echo "@ {{ID}} below $&m_below"
echo "@ {{ID}} level_start $&m_start"
