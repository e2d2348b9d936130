lerbias buffer stability: channel A's follower from its closed-loop response at codes 0, 32 and 63, in normal and fast mode
.include spice/lerbias_channel.spice
.include benches/lna_stub.spice
.include benches/channel_pins.spice

* The reference, the mirror and channel A, with a test current into the string top. The tap
* moves with it and the follower's loop gain is T = H / (1 - H), H = v(out) / v(tap), so the
* loop is never opened and the drawn channel is read as extracted.
vvdd vdd 0 dc {vdd}
xcore vdd 0 en 0 0 idac_src ibias_src idac_b ibias_b idac_c ibias_c lerbias_core

* TEST CURRENT
* The transient's small step is 0.5 uA, 5% of the string current, with 2 ns edges. The
* decoupling cell's idac pin is tied to VSS, so that only its 10 pF on ibias loads the
* channel and the step reaches the tap faster than the follower responds.
xdec ibias 0 0 lerbias_decap
iprobe 0 idac dc 0 ac 1u pulse(0 0.5u 2u 2n 2n 1 2)

* Running-state hints on the core's labelled nets. The reference current is read through
* the idac route.
.nodeset v(xcore.pbias)={vdd-0.78} v(xcore.nbias)=0.61

.control
set wr_singlescale
let supply = @vvdd[dc]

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
  * The sweep stops at 100 MHz, about thirty times the crossing. Above it the test current
  * reaches the tap 70 dB down or more, and the output is fed through parasitic paths instead.
  * wrdata appends one row per code under this header; its first column is the plot's scale.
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
    ac dec 20 10 100meg
    let out_re = real(v(xcha.out))
    let out_im = imag(v(xcha.out))
    let tap_re = real(v(xcha.tap))
    let tap_im = imag(v(xcha.tap))
    wrdata {$prefix}_{$value}.dat out_re out_im tap_re tap_im
    unset wr_vecnames
  end

  * SMALL STEP
  set wr_vecnames
  foreach value 0 63
    foreach bit 0 1 2 3 4 5
      let level = const.supply * (floor($value / 2^$bit) - 2 * floor($value / 2^($bit + 1)))
      alter vcode$bit dc = $&level
    end
    save v(xcha.out) v(xcha.tap)
    tran 5n 6u 0 20n
    let out = v(xcha.out)
    let tap = v(xcha.tap)
    wrdata {$prefix}_step_{$value}.dat out tap
  end
end
echo "start" > stability_step.dat
echo "2e-6" >> stability_step.dat
.endc
.end
