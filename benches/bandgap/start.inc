* bandgap benches: nodesets on the block's nets, moved by the walk
.param ns_vref=0.74 ns_vbu={vdd-0.77} ns_vbl=0.40 ns_iptat=0.58
+ ns_va=0.68 ns_vb=0.68 ns_ve2=0.62 ns_ve3=0.63 ns_vy=0.68 ns_pa={1.0+0.15*vdd} ns_pb={1.0+0.15*vdd} ns_pc={1.0+0.15*vdd}
+ ns_xm={vdd-0.74} ns_tail=0.15 ns_nbias=0.52 ns_su=0.12 ns_sd={vdd-0.82} ns_st=0.10 ns_gp={vdd-0.73}
+ ns_xp={vdd-0.64} ns_tp=0.15
.nodeset v(vref)={ns_vref} v(vbu)={ns_vbu} v(vbl)={ns_vbl} v(iptat)={ns_iptat}
+ v(xdut.va)={ns_va} v(xdut.vb)={ns_vb} v(xdut.ve2)={ns_ve2} v(xdut.ve3)={ns_ve3} v(xdut.vy)={ns_vy}
+ v(xdut.pa)={ns_pa} v(xdut.pb)={ns_pb} v(xdut.pc)={ns_pc} v(xdut.xm)={ns_xm} v(xdut.tail)={ns_tail}
+ v(xdut.nbias)={ns_nbias} v(xdut.su)={ns_su} v(xdut.sd)={ns_sd} v(xdut.st)={ns_st} v(xdut.gp)={ns_gp}
+ v(xdut.xp)={ns_xp} v(xdut.tp)={ns_tp}
