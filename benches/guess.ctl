*ng_script
* ----------------------------------------------------------------------------
* guess.ctl    Last point of the plot becomes the next guess
* ----------------------------------------------------------------------------

* Written by scripts/guesses.py from guess.nets; edit the list, not this file.

.control
set guessnodes = ( )
set guessnodes = ( $guessnodes vout vg rdy fb ibp ibn isns isns2 )
set guessnodes = ( $guessnodes ibc xcore.n1 xcore.n2 xcore.pl xcore.nf xcore.ncas xcore.pcas xcore.ss )
set guessnodes = ( $guessnodes xcore.sb xcore.ga xcore.gb xcore.sa xcore.p9 xcore.lcd xcore.mgd xcore.hp )
set guessnodes = ( $guessnodes xcore.d8 xcore.mgs xcore.href xcore.hcd xcore.pa xcore.tail xcore.cap xcore.vr )
set guessnodes = ( $guessnodes xbias.pgate xbias.ngate xbias.detect xbias.idle xbias.notready xbias.rtop xbias.rcore1 xbias.rcore2 )
set guessnodes = ( $guessnodes xbias.sense xbias.follow xbias.kick xbias.kick_top xbias.en_b xbias.en_buf xpass.sense )

* missing nets

* ngspice has no test for a vector's existence that avoids an error, so the
* plot's vector list goes through the shell, which returns the listed nets
* it lacks as guess_lost. A net lost in the netlist must never pass as a guess.
echo $guessnodes > guess_wanted.txt
display > guess_vectors.txt
shell sh -c "grep ': voltage' guess_vectors.txt | cut -d: -f1 | xargs -n1 | LC_ALL=C sort -u > guess_present.txt"
shell sh -c "xargs -n1 < guess_wanted.txt | LC_ALL=C sort -u | LC_ALL=C comm -23 - guess_present.txt | xargs > guess_lost.txt"
shell sh -c "echo '*ng_script' > guess_lost.ctl; echo .control >> guess_lost.ctl; sed -e 's/..*/set guess_lost = ( & )/' guess_lost.txt >> guess_lost.ctl; echo .endc >> guess_lost.ctl"
set guess_lost = ( )
source guess_lost.ctl

* copy and reset

if $#guess_lost gt 0
  echo guess nets missing from the netlist: $guess_lost
  alterparam guess = 0
else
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
end
reset
.endc
