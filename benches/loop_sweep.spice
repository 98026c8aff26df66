* double injection at loop_a (driving side) and loop_b, six photodiode currents
.control
set wr_singlescale
set wr_vecnames
foreach ix 10e-6 20e-6 50e-6 100e-6 200e-6 500e-6
  alter iph dc = $ix
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 1k 10g
  set voltage_run = $curplot
  let tv = -v(loop_a) / v(loop_b)
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 1k 10g
  let ti = (1 + i(vinj)) / (-i(vinj))
  let tv = {$voltage_run}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  wrdata loop_{$ix}.dat t tv ti
end
.endc
