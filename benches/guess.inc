* ----------------------------------------------------------------------------
* guess.inc    Starting guesses on the labelled nets
* ----------------------------------------------------------------------------

* Written by scripts/guesses.py from guess.nets; edit the list, not this file.

* Newton's method from ngspice's own start fails on this regulator, and its
* transient fallback returns false points (VOUT 1.4 V, bias off), so an op
* starts from a neighbouring solution. guess.ctl copies the listed nets from
* the last point of a power-up or sweep into g0 and up, sets guess to 1 and
* resets. The values are guesses only, and the circuit decides the solution.
.param guess=0
.param g0=0 g1=0 g2=0 g3=0 g4=0 g5=0 g6=0 g7=0 g8=0 g9=0 g10=0 g11=0
+ g12=0 g13=0 g14=0 g15=0 g16=0 g17=0 g18=0 g19=0 g20=0 g21=0 g22=0 g23=0
+ g24=0 g25=0 g26=0 g27=0 g28=0 g29=0 g30=0 g31=0 g32=0 g33=0 g34=0 g35=0
+ g36=0 g37=0 g38=0 g39=0 g40=0 g41=0 g42=0 g43=0 g44=0 g45=0 g46=0
.if (guess == 1)
.nodeset v(vout)={g0} v(vg)={g1} v(rdy)={g2} v(fb)={g3}
.nodeset v(ibp)={g4} v(ibn)={g5} v(isns)={g6} v(isns2)={g7}
.nodeset v(ibc)={g8} v(xcore.n1)={g9} v(xcore.n2)={g10} v(xcore.pl)={g11}
.nodeset v(xcore.nf)={g12} v(xcore.ncas)={g13} v(xcore.pcas)={g14} v(xcore.ss)={g15}
.nodeset v(xcore.sb)={g16} v(xcore.ga)={g17} v(xcore.gb)={g18} v(xcore.sa)={g19}
.nodeset v(xcore.p9)={g20} v(xcore.lcd)={g21} v(xcore.mgd)={g22} v(xcore.hp)={g23}
.nodeset v(xcore.d8)={g24} v(xcore.mgs)={g25} v(xcore.href)={g26} v(xcore.hcd)={g27}
.nodeset v(xcore.pa)={g28} v(xcore.tail)={g29} v(xcore.cap)={g30} v(xcore.vr)={g31}
.nodeset v(xbias.pgate)={g32} v(xbias.ngate)={g33} v(xbias.detect)={g34} v(xbias.idle)={g35}
.nodeset v(xbias.notready)={g36} v(xbias.rtop)={g37} v(xbias.rcore1)={g38} v(xbias.rcore2)={g39}
.nodeset v(xbias.sense)={g40} v(xbias.follow)={g41} v(xbias.kick)={g42} v(xbias.kick_top)={g43}
.nodeset v(xbias.en_b)={g44} v(xbias.en_buf)={g45} v(xpass.sense)={g46}
.else
.nodeset v(vout)=1.2
.endif
