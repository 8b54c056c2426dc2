* bandgap benches: walk from the anchor to walk_to in steps of at most 5 C
setplot $walk
foreach nd $walk_top $walk_inner
  let h1_$nd = a_$nd
end
let x1 = 27
let has2 = 0
let w_to = $walk_to
let w_t = 27
while abs(w_t - w_to) > 1e-6
  let w_up = (floor(w_t / 5 + 1e-6) + 1) * 5
  let w_down = (ceil(w_t / 5 - 1e-6) - 1) * 5
  let w_t = (w_to gt w_t) * (w_up * (w_up lt w_to) + w_to * (w_up ge w_to)) + (w_to lt w_t) * (w_down * (w_down gt w_to) + w_to * (w_down le w_to))
  set step_temp = "$&w_t"
  set step_x = "$&w_t"
  set step_vdd = $walk_vdd
  set step_predict = 1
.include step.inc
end
