* bandgap benches: the anchor, solved and checked at 27 C
set walk_top = ( vref vbu vbl iptat )
set walk_inner = ( va vb ve2 ve3 vy pa pb pc xm tail nbias su sd st gp xp tp )
set walk_temp = $temp
set walk_window = 1
set walk_jump = 0.01
let walk_vdd_now = @vdd[dc]
set walk_vdd = "$&walk_vdd_now"
setplot new
set walk = $curplot
let path_n = 0
let path_t = vector(160) * 0
let path_vdd = vector(160) * 0
let path_vref = vector(160) * 0
let path_dvbe = vector(160) * 0
let path_idd = vector(160) * 0
let path_iptat = vector(160) * 0
let path_bad = vector(160) * 0
let walk_bad = 0
let x1 = 27
let x2 = 27
let has2 = 0
foreach nd $walk_top $walk_inner
  let h1_$nd = 0
end
set step_temp = 27
set step_vdd = $walk_vdd
set step_x = 27
set step_predict = 0
.include step.inc
foreach nd $walk_top $walk_inner
  let a_$nd = h1_$nd
end
