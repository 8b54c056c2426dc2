* bandgap benches: the analysis's operating point is the point reached
setplot $walk
let s_bad = 0
foreach nd $walk_top
  let s_bad = s_bad + (abs({$point}.v($nd) - h1_$nd) gt 1e-3)
end
foreach nd $walk_inner
  let s_bad = s_bad + (abs({$point}.v(xdut.$nd) - h1_$nd) gt 1e-3)
end
let walk_bad = walk_bad + (s_bad gt 0)
