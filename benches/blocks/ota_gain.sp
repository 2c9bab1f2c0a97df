ota_gain -- bias and ota: open-loop gain over OUT 0.45 to 0.95 V, GBW at 0.70 V
.include $ROOT/benches/lib/ota_fixture.spice

.control
let gain_min = 1000
foreach level 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95
  alter vtgt dc = $level
  ac dec 20 1 100meg
  meas ac gain_1hz find vdb(out) at=1
  let gain = gain_1hz
  echo "gain at $level V: $&gain dB"
  if $level = 0.45
    echo "gain_db_045 = $&gain"
  end
  if $level = 0.70
    meas ac unity when vdb(out)=0
    echo "gain_db_070 = $&gain"
    echo "gbw_hz = $&unity"
  end
  if $level = 0.95
    echo "gain_db_095 = $&gain"
  end
  if gain lt gain_min
    let gain_min = gain
  end
  destroy all
end
echo "gain_db_min = $&gain_min"
.endc
.end
