* bandgap benches: nodesets on the point reached, for the analysis that follows
setplot $walk
foreach nd $walk_top $walk_inner
  let s_ns = h1_$nd
  alterparam ns_$nd = $&s_ns
end
alterparam vdd = $step_vdd
reset
option temp = $step_temp
