lerbias buffer stability: channel A's follower opened at its inverting input, codes 0, 32 and 63, in normal and fast mode
.include benches/lna_stub.spice
.include benches/channel_pins.spice

* The reference, the mirror and channel A, whose follower is opened at the gates of its
* inverting input. benches/stability.py writes lerbias_channel_open from the extraction, with
* those gates on the pin inn and the buffer output on the pin out, and joins them again here
* through the injection sources.
vvdd vdd 0 dc {vdd}
xcore vdd 0 en 0 0 idac_src ibias_src idac_b ibias_b idac_c ibias_c lerbias_core
xcha vdd 0 en fast idac ibias code5 code4 code3 code2 code1 code0 gate out_a inn_a lerbias_channel_open

* LOOP BREAK
* Series voltage and shunt current injection for the loop gain by double injection. vinj also
* carries the small step at the inverting input; it is 0 V in every other run.
vinj inn_a out_a dc 0 ac 0 pulse(0 0 2u 2n 2n 1 2)
iinj 0 out_a dc 0 ac 0

* TEST CURRENT
* The transient's small step is 0.5 uA, 5% of the string current, with 2 ns edges. The
* decoupling cell's idac pin is tied to VSS, so that only its 10 pF on ibias loads the
* channel and the step reaches the tap faster than the follower responds.
xdec ibias 0 0 lerbias_decap
iprobe 0 idac dc 0 ac 0 pulse(0 0.5u 2u 2n 2n 1 2)

* Running-state hints on the core's labelled nets. The reference current is read through
* the idac route.
.nodeset v(xcore.pbias)={vdd-0.78} v(xcore.nbias)=0.61

.control
set wr_singlescale
let supply = @vvdd[dc]
save v(out_a) v(inn_a) v(xcha.tap) i(vinj)

* Two passes: normal mode, then the fast pin high with R_f bypassed. Each pass writes its
* own files, stability_* and stability_fast_*.
foreach fast 0 1
  if $fast = 0
    set prefix = stability
  else
    set prefix = stability_fast
  end
  let fast_level = const.supply * $fast
  alter vfast dc = $&fast_level
  unset wr_vecnames

  * LOOP GAIN
  * Three sweeps at each code: the series voltage, the shunt current (1 A into out_a), and the
  * closed loop driven by the test current. They stop at 100 MHz, about thirty times the
  * crossing. Above it the test current reaches the tap 70 dB down or more, and the output is
  * fed through parasitic paths instead. wrdata appends one row per code under the header of
  * the codes file; its first column is the plot's scale.
  echo "scale code iref" > {$prefix}_codes.dat
  foreach value 0 32 63
    foreach bit 0 1 2 3 4 5
      let level = const.supply * (floor($value / 2^$bit) - 2 * floor($value / 2^($bit + 1)))
      alter vcode$bit dc = $&level
    end
    op
    let code = $value
    let iref = @rroute_idac[i]
    set appendwrite
    wrdata {$prefix}_codes.dat code iref
    unset appendwrite
    set wr_vecnames

    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    alter @iprobe[acmag] = 0
    ac dec 20 10 100meg
    let out_re = real(v(out_a))
    let out_im = imag(v(out_a))
    let inn_re = real(v(inn_a))
    let inn_im = imag(v(inn_a))
    wrdata {$prefix}_{$value}_voltage.dat out_re out_im inn_re inn_im

    * i(vinj) flows from inn_a through the source to out_a, so the current from out_a into
    * the inverting input is its negative.
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 20 10 100meg
    let out_re = real(v(out_a))
    let out_im = imag(v(out_a))
    let inn_re = real(v(inn_a))
    let inn_im = imag(v(inn_a))
    let iinn_re = -real(i(vinj))
    let iinn_im = -imag(i(vinj))
    wrdata {$prefix}_{$value}_current.dat out_re out_im inn_re inn_im iinn_re iinn_im

    alter @iinj[acmag] = 0
    alter @iprobe[acmag] = 1e-6
    ac dec 20 10 100meg
    let out_re = real(v(out_a))
    let out_im = imag(v(out_a))
    let inn_re = real(v(inn_a))
    let inn_im = imag(v(inn_a))
    let tap_re = real(v(xcha.tap))
    let tap_im = imag(v(xcha.tap))
    wrdata {$prefix}_{$value}.dat out_re out_im inn_re inn_im tap_re tap_im
    alter @iprobe[acmag] = 0
    unset wr_vecnames
  end

  * SMALL STEP
  * The test current's step at codes 0 and 63, then at code 0 a 0.2 mV step of vinj in
  * series with the inverting input, the test current held. out takes most of that step at
  * once, as the gates' charge is shared through vinj, and then dips back before it settles;
  * the overshoot figure reads only the excursion past the final level.
  set wr_vecnames
  foreach value 0 63
    foreach bit 0 1 2 3 4 5
      let level = const.supply * (floor($value / 2^$bit) - 2 * floor($value / 2^($bit + 1)))
      alter vcode$bit dc = $&level
    end
    tran 5n 6u 0 20n
    let out = v(out_a)
    let tap = v(xcha.tap)
    wrdata {$prefix}_step_{$value}.dat out tap
  end
  foreach bit 0 1 2 3 4 5
    alter vcode$bit dc = 0
  end
  alter @iprobe[pulse] = [ 0 0 2u 2n 2n 1 2 ]
  alter @vinj[pulse] = [ 0 0.2m 2u 2n 2n 1 2 ]
  tran 5n 6u 0 20n
  let out = v(out_a)
  let tap = v(xcha.tap)
  wrdata {$prefix}_inn_step_0.dat out tap
  alter @vinj[pulse] = [ 0 0 2u 2n 2n 1 2 ]
  alter @iprobe[pulse] = [ 0 0.5u 2u 2n 2n 1 2 ]
end
echo "start" > stability_step.dat
echo "2e-6" >> stability_step.dat
.endc
.end
