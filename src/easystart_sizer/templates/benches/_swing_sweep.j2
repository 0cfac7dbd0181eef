.control
foreach side 0 1 2
  if $side = 1
    alter vod dc = {{ '%g' % (2 * output_range) }}
  end
  if $side = 2
    alter vod dc = {{ '%g' % (-2 * output_range) }}
  end
  op
  let out_cm_v = (v(outp) + v(outn)) / 2
  let out_diff_v = v(outp) - v(outn)
  echo "out_cm_{$side}_v = $&out_cm_v"
  echo "out_diff_{$side}_v = $&out_diff_v"
  let cm_shift_mv = 1000 * (out_cm_v - v(vcm))
  echo "cm_shift_{$side}_mv = $&cm_shift_mv"
  ac dec 40 1 10g
  let gdb = db(v(outp) - v(outn))
  meas ac gain_db find gdb at=1
  meas ac ft_hz when gdb=0 cross=last
  let ft_mhz = ft_hz / 1e6
  echo "gain_{$side}_db = $&gain_db"
  echo "ft_{$side}_mhz = $&ft_mhz"
end
.endc