*ng_script
* ----------------------------------------------------------------------------
* guess.ctl    Copies the last point of the current plot (a transient, a sweep
*              or an op) into guess.inc's starting guesses, then resets, so
*              that the next op starts there
* ----------------------------------------------------------------------------

.control
set guessnodes = ( vout vg rdy fb ibp ibn isns isns2 ibc xcore.n1 xcore.n2 xcore.pl xcore.nf xcore.ncas xcore.pcas xcore.xota.tail xcore.xota.pa xbias.pgate xbias.ngate xbias.detect xbias.idle xbias.notready xpass.sense xcore.xbuf.d8 xcore.xbuf.p9 xcore.xbuf.sk xcore.xbuf.pu xcore.xbuf.rel xcore.xlim.ga xcore.xlim.gb xcore.xlim.sa xcore.ss xcore.sb xcore.xss.sf xcore.xss.rn xcore.xota.cap xcore.xota.f1 xcore.xota.p3 xcore.xota.p4 xbias.rtop xbias.rcore1 xbias.rcore2 xbias.sense xbias.follow xbias.kick xbias.kick_top xcore.xbuf.lref xcore.xbuf.lcd xcore.xbuf.mgs xcore.xbuf.mgd xcore.xbuf.href xcore.xbuf.hcd xcore.xbuf.hp xcore.xbuf.hl xcore.xota.cld xcore.xota.dcs xcore.xota.nref xcore.xota.qt xcore.xota.qd xbias.en_b xbias.en_buf )
let guess_last = length(v(vout)) - 1
let guess_k = 0
foreach node $guessnodes
  if guess_last gt 0
    let guess_value = v($node)[guess_last]
  else
    let guess_value = v($node)
  end
  alterparam g$&guess_k = $&guess_value
  let guess_k = guess_k + 1
end
alterparam guess = 1
reset
.endc
