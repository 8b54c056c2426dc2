* bandgap benches: one step of the walk, to step_temp and step_vdd
setplot $walk
let s_x = $step_x

* predict the nodesets from the last two points
if $step_predict > 0
  let s_f = has2 * (s_x - x1) / (x1 - x2 + (x1 eq x2))
  foreach nd $walk_top $walk_inner
    let s_ns = h1_$nd + (h1_$nd - h2_$nd) * s_f
    alterparam ns_$nd = $&s_ns
  end
  alterparam vdd = $step_vdd
  reset
end
option temp = $step_temp
op
set point = $curplot
setplot $walk

* check the rails, the window and the jump
let s_vref = {$point}.v(vref)
let s_bad = $walk_window * ((s_vref lt 0.675) + (s_vref gt 0.825))
let s_bad = s_bad + (path_n gt 0) * (abs(s_vref - h1_vref) gt $walk_jump)
foreach nd $walk_top
  let s_v = {$point}.v($nd)
  let s_bad = s_bad + (s_v gt $step_vdd + 0.1) + (s_v lt -0.1)
  let h2_$nd = h1_$nd
  let h1_$nd = s_v
end
foreach nd $walk_inner
  let s_v = {$point}.v(xdut.$nd)
  let s_bad = s_bad + (s_v gt $step_vdd + 0.1) + (s_v lt -0.1)
  let h2_$nd = h1_$nd
  let h1_$nd = s_v
end

* record the point
let path_t[path_n] = $step_temp
let path_vdd[path_n] = $step_vdd
let path_vref[path_n] = s_vref
let path_dvbe[path_n] = h1_va - h1_ve2
let path_idd[path_n] = -{$point}.i(vdd)
let path_iptat[path_n] = {$point}.i(viptat)
let path_bad[path_n] = s_bad gt 0
let path_n = path_n + 1
let x2 = x1
let x1 = s_x
let has2 = path_n gt 1
destroy $point
