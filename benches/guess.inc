* ----------------------------------------------------------------------------
* guess.inc    Starting guesses for Newton's method on the regulator's nets
* ----------------------------------------------------------------------------

* The deck builds the regulator from its blocks at top level (xbias, xcore,
* xpass, xdiv). Newton's method from ngspice's own start fails on this
* circuit, and its transient fallback returns false points (VOUT 1.4 V, bias
* off), so an op starts from a neighbouring solution: guess.ctl copies the
* nets listed there from the last point of a power-up or sweep into g0 to g60,
* sets guess to 1 and resets. The .nodeset values are guesses only; the
* circuit decides the solution. The list names the buffer's inner nets,
* because without them Newton's method still falls back to gmin stepping.
.param guess=0
.param g0=0 g1=0 g2=0 g3=0 g4=0 g5=0 g6=0 g7=0 g8=0 g9=0 g10=0 g11=0 g12=0
+ g13=0 g14=0 g15=0 g16=0 g17=0 g18=0 g19=0 g20=0 g21=0 g22=0 g23=0 g24=0
+ g25=0 g26=0 g27=0 g28=0 g29=0 g30=0 g31=0 g32=0 g33=0 g34=0 g35=0 g36=0
+ g37=0 g38=0 g39=0 g40=0 g41=0 g42=0 g43=0 g44=0 g45=0 g46=0 g47=0 g48=0
+ g49=0 g50=0 g51=0 g52=0 g53=0 g54=0 g55=0 g56=0 g57=0 g58=0 g59=0 g60=0
.if (guess == 1)
.nodeset v(vout)={g0} v(vg)={g1} v(rdy)={g2} v(fb)={g3} v(ibp)={g4} v(ibn)={g5}
.nodeset v(isns)={g6} v(isns2)={g7} v(ibc)={g8}
.nodeset v(xcore.n1)={g9} v(xcore.n2)={g10} v(xcore.pl)={g11} v(xcore.nf)={g12}
.nodeset v(xcore.ncas)={g13} v(xcore.pcas)={g14} v(xcore.xota.tail)={g15} v(xcore.xota.pa)={g16}
.nodeset v(xbias.pgate)={g17} v(xbias.ngate)={g18} v(xbias.detect)={g19} v(xbias.idle)={g20}
.nodeset v(xbias.notready)={g21} v(xpass.sense)={g22}
.nodeset v(xcore.xbuf.d8)={g23} v(xcore.xbuf.p9)={g24} v(xcore.xbuf.sk)={g25} v(xcore.xbuf.pu)={g26}
.nodeset v(xcore.xbuf.rel)={g27} v(xcore.xlim.ga)={g28} v(xcore.xlim.gb)={g29} v(xcore.xlim.sa)={g30}
.nodeset v(xcore.ss)={g31} v(xcore.sb)={g32} v(xcore.xss.sf)={g33} v(xcore.xss.rn)={g34}
.nodeset v(xcore.xota.cap)={g35} v(xcore.xota.f1)={g36} v(xcore.xota.p3)={g37} v(xcore.xota.p4)={g38}
.nodeset v(xbias.rtop)={g39} v(xbias.rcore1)={g40} v(xbias.rcore2)={g41} v(xbias.sense)={g42}
.nodeset v(xbias.follow)={g43} v(xbias.kick)={g44} v(xbias.kick_top)={g45}
.nodeset v(xcore.xbuf.lref)={g46} v(xcore.xbuf.lcd)={g47} v(xcore.xbuf.mgs)={g48} v(xcore.xbuf.mgd)={g49}
.nodeset v(xcore.xbuf.href)={g50} v(xcore.xbuf.hcd)={g51} v(xcore.xbuf.hp)={g52} v(xcore.xbuf.hl)={g53}
.nodeset v(xcore.xota.cld)={g54} v(xcore.xota.dcs)={g55} v(xcore.xota.nref)={g56} v(xcore.xota.qt)={g57}
.nodeset v(xcore.xota.qd)={g58} v(xbias.en_b)={g59} v(xbias.en_buf)={g60}
.else
.nodeset v(vout)=1.2
.endif
