lerbias_decap alone: each line's capacitance to VSS from its ac current at 1 MHz

* Each line is driven in turn by 1 V of ac, with the other held at 0 V.
xdec ibias idac 0 lerbias_decap
vibias ibias 0 dc 0 ac 0
vidac idac 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* a point a decade, 100 kHz to 10 MHz; the figures are read at 1 MHz
foreach line ibias idac
  alter @vibias[acmag] = 0
  alter @vidac[acmag] = 0
  alter @v{$line}[acmag] = 1
  destroy all
  ac dec 1 100k 10meg
  let current = -i(v{$line})
  let current_re = real(current)
  let current_im = imag(current)
  wrdata decap_{$line}.dat current_re current_im
end
.endc
.end
