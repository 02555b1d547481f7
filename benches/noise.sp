locsine output noise: .noise of the whole circuit at the code of largest gain, sequencer held at level 4 positive

.param code=8 vstart={vdd} tramp=1n trst=1n clockon=0 resetdc=1

.include ../netlist/locsine.spice
.include reference.inc
.include stimulus.inc

* the clock stays low and reset stays released, so the flops hold the state that the operating point finds

* every sequencer node starts at level 4 positive; the operating point is then taken by a transient
* from those values (optran), which keeps the flops' state, since ngspice drops nodesets in gmin stepping
.include ../build/locsine_seq_level4.inc

.control
* codes 0 to 15 for the gain at 20 MHz, then pass 16 at the code of largest gain for .noise;
* optran is set again after each reset, and its 10 ns step gives the same point as 1 ns in a sixth of the time
set best = -1
set bestgain = 0
foreach pass 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  if $pass = 16
    set code = $best
  else
    set code = $pass
  end
  alterparam code=$code
  reset
  optran 0 0 0 10n 2u 0
  op

  let high = 0
  let low = 0
  foreach net pos0 pos1 pos2 pos3
    if v(xdut.$net) > 0.9*v(vddd)
      let high = high + 1
    end
  end
  foreach net neg0 neg1 neg2 neg3 zero0 zero1 zero2 zero3
    if v(xdut.$net) < 0.1*v(vddd)
      let low = low + 1
    end
  end
  if (high = 4) & (low = 8)
    echo "code $code: sequencer at level 4 positive, every control within 10% of a rail"
  else
    echo "Error: at code $code the operating point is not level 4 positive ($&high of 4 pos high, $&low of 8 neg and zero low)"
  end

  if $pass < 16
    ac lin 1 20meg 20meg
    let gain = abs(v(outp)-v(outn))
    echo "code $code: gain $&gain at 20 MHz"
    if gain > $bestgain
      set bestgain = "$&gain"
      set best = $code
    end
  end
end

* each device's own noise terms, for the split by role (make noise)
* the integrated plot is left current; its name counts on from the ac plots, so it is not named here
noise v(outp,outn) vrefp dec 20 10k 200meg 1
let noise_code = $best
print noise_code
let noise_uvrms = onoise_total*1e6
print noise_uvrms
print all > noise_terms.txt

* output noise density, from the spectrum plot that noise made just before the integrated one
setplot previous
wrdata noise_density.txt onoise_spectrum
setplot next
.endc

.end
