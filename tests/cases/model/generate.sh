#!/usr/bin/env bash
# ---------------------------------------------------------------- generate.sh  test inputs of the loop model
# Writes tt/ and ff/ from the first loop cut's figures. These are test inputs, not measurements.
# ss/ is not written here: it holds figures that the blocks bench and model_inputs.sh measured.
set -euo pipefail
cd "$(dirname "$0")"
note="# Test input written by tests/cases/model/generate.sh from the first loop cut's figures, not measured"

# ---------------------------------------------------------------- corners
# speed      ring frequency against tt at every band and code (band 7 bottoms out at 1.80 GHz at ff)
# gamma      least and largest advance of the pulse, in ps at tt and in rad at ff
#            (0.8 to 25 ps at tt, 9.8 MHz one-sided at ff)
# fine       pulse delay step (about 4 and 6 ps at ff and tt)
# delay      factor on the path delays against tt
#
# corner  speed  gamma_low  gamma_high  unit  fine     delay  pump  temperature  vdd   vdig
corners="
tt        1.00   0.8e-12    25e-12      s     6e-12    1.00   1.00  27           1.80  1.20
ff        1.21   0.020      0.510       rad   4e-12    0.80   1.10  -40          1.89  1.26
"

write_corner() {
  local corner=$1 speed=$2 low=$3 high=$4 unit=$5 fine=$6 delay=$7 pump=$8 temperature=$9 vdd=${10} vdig=${11}
  mkdir -p "$corner"

  # ---------------------------------------------------------------- ring tune
  # 3.13 GHz at band 0 and 1.57 GHz at band 7 at code 64 at tt, the gain per code falling as
  # f squared from 4.9 MHz a code at band 0. Frequency falls as the DAC adds control current.
  {
    echo "$note"
    awk -v speed="$speed" 'BEGIN {
      split("0 16 32 48 64 80 96 112 127", codes, " ")
      for (band = 0; band < 8; band++) {
        center = 3.13e9 * (1.57 / 3.13) ^ (band / 7)
        slope = 4.9e6 * (center / 3.13e9) ^ 2
        for (k = 1; k <= 9; k++) {
          x = codes[k] - 64
          printf "%d %d %.6e\n", band, codes[k], speed * (center - slope * x + slope * x * x / 1000)
        }
      }
    }'
  } > "$corner/ring_tune.txt"

  # ---------------------------------------------------------------- phase response
  # One-sided at every ratio, its least advance 0.6 rad after the crossing
  local ratio
  for ratio in 16 18 20; do
    {
      echo "$note"
      echo "# band 2 code 85 width 1 corner $corner"
      awk -v ratio="$ratio" -v low="$low" -v high="$high" -v unit="$unit" -v speed="$speed" 'BEGIN {
        pi = 3.14159265358979; f = ratio * 125e6
        for (k = 0; k < 32; k++) {
          theta = 2 * pi * k / 32
          value = low + (high - low) * (1 - cos(theta - 0.6)) / 2
          printf "%.6f %.6f\n", theta, unit == "s" ? 2 * pi * f * value : value
        }
      }'
    } > "$corner/gamma_$ratio.txt"
  done

  # ---------------------------------------------------------------- block figures
  {
    echo "$note"
    awk -v delay="$delay" -v pump="$pump" -v fine="$fine" 'BEGIN {
      printf "dac_step_a            = 1.56e-6\n"
      printf "dac_offset_a          = 70e-6\n"
      printf "dac_pole_s            = %.4g\n", 32e-9 * delay
      printf "ctl_pole_s            = %.4g\n", 3e-9 * delay
      for (k = 0; k < 4; k++)
        printf "pump_current_a.g%d     = %.4g\n", k, -100e-6 * (k + 1) * pump
      for (k = 0; k < 4; k++)
        printf "pump_dn_current_a.g%d  = %.4g\n", k, (98e-6 + 99e-6 * k) * pump
      printf "pfd_reset_s           = %.4g\n", 183e-12 * delay
      printf "early_offset_s        = 4e-12\n"
      for (k = 0; k < 8; k++) {
        d = (180e-12 + k * 50e-12) * delay
        while (d >= 400e-12) d -= 400e-12
        printf "divider_delay_s.a%d    = %.4g\n", k, d
      }
      for (k = 0; k < 16; k++)
        printf "pulse_delay_s.f%-6d = %.4g\n", k, 320e-12 * delay + k * fine
      split("100 130 156 190", widths, " ")
      for (k = 0; k < 4; k++)
        printf "pulse_width_s.w%d      = %.4g\n", k, widths[k + 1] * 1e-12 * delay
    }'
  } > "$corner/blocks.txt"

  # ---------------------------------------------------------------- drift slopes
  # rppd's 170 ppm/K and 0.7% of ring frequency across the supply span
  {
    echo "$note"
    printf 'temperature_c             = %s\n' "$temperature"
    printf 'vdd_v                     = %s\n' "$vdd"
    printf 'vdig_v                    = %s\n' "$vdig"
    cat <<'VALUES'
ring_per_kelvin           = -170e-6
ring_per_vdd              = 0.039
ring_per_vdig             = 0
pulse_delay_s_per_kelvin  = 0.1e-12
pulse_delay_s_per_vdd     = -100e-12
pulse_delay_s_per_vdig    = -100e-12
VALUES
  } > "$corner/drift.txt"
}

while read -r corner speed low high unit fine delay pump temperature vdd vdig; do
  [ -n "$corner" ] || continue
  write_corner "$corner" "$speed" "$low" "$high" "$unit" "$fine" "$delay" "$pump" "$temperature" "$vdd" "$vdig"
done <<< "$corners"
