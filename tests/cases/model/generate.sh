#!/usr/bin/env bash
# ---------------------------------------------------------------- generate.sh  test inputs of the loop model
# Writes tt/ from the first loop cut's figures. These are test inputs, not measurements.
set -euo pipefail
cd "$(dirname "$0")"
mkdir -p tt
note="# Test input written by tests/cases/model/generate.sh from the first loop cut's figures, not measured"

# ---------------------------------------------------------------- ring tune
# 3.13 GHz at band 0 and 1.57 GHz at band 7 at code 64; the gain per code falls as f squared,
# 4.9 MHz a code at band 0. Frequency falls as the DAC adds control current.
{
  echo "$note"
  awk 'BEGIN {
    split("0 16 32 48 64 80 96 112 127", codes, " ")
    for (band = 0; band < 8; band++) {
      center = 3.13e9 * (1.57 / 3.13) ^ (band / 7)
      slope = 4.9e6 * (center / 3.13e9) ^ 2
      for (k = 1; k <= 9; k++) {
        x = codes[k] - 64
        printf "%d %d %.6e\n", band, codes[k], center - slope * x + 0.004 * slope * x * x / 64 * 16
      }
    }
  }'
} > tt/ring_tune.txt

# ---------------------------------------------------------------- phase response
# One-sided, 0.8 to 25 ps at every ratio, its least advance 0.6 rad after the crossing
for ratio in 16 18 20; do
  {
    echo "$note"
    echo "# band 2 code 85 width 1 corner tt"
    awk -v ratio="$ratio" 'BEGIN {
      pi = 3.14159265358979; f = ratio * 125e6
      for (k = 0; k < 32; k++) {
        theta = 2 * pi * k / 32
        seconds = 0.8e-12 + 24.2e-12 * (1 - cos(theta - 0.6)) / 2
        printf "%.6f %.6f\n", theta, 2 * pi * f * seconds
      }
    }'
  } > "tt/gamma_$ratio.txt"
done

# ---------------------------------------------------------------- block figures
{
  echo "$note"
  cat <<'VALUES'
dac_step_a            = 1.56e-6
dac_offset_a          = 70e-6
dac_pole_s            = 32e-9
ctl_pole_s            = 3e-9
pump_current_a.g0     = -100e-6
pump_current_a.g1     = -200e-6
pump_current_a.g2     = -300e-6
pump_current_a.g3     = -400e-6
pump_dn_current_a.g0  = 98e-6
pump_dn_current_a.g1  = 197e-6
pump_dn_current_a.g2  = 296e-6
pump_dn_current_a.g3  = 395e-6
pfd_reset_s           = 183e-12
early_offset_s        = 4e-12
VALUES
  for k in 0 1 2 3 4 5 6 7; do
    awk -v k="$k" 'BEGIN { d = 180e-12 + k * 50e-12; if (d >= 400e-12) d -= 400e-12
      printf "divider_delay_s.a%d    = %.4g\n", k, d }'
  done
  for k in $(seq 0 15); do
    awk -v k="$k" 'BEGIN { printf "pulse_delay_s.f%-6d = %.4g\n", k, 320e-12 + k * 6e-12 }'
  done
  printf 'pulse_width_s.w0     = 100e-12\npulse_width_s.w1     = 130e-12\n'
  printf 'pulse_width_s.w2     = 156e-12\npulse_width_s.w3     = 190e-12\n'
} > tt/blocks.txt

# ---------------------------------------------------------------- drift slopes
# rppd's 170 ppm/K and 0.7% of ring frequency across the supply span
{
  echo "$note"
  cat <<'VALUES'
temperature_c             = 27
vdd_v                     = 1.8
vdig_v                    = 1.2
ring_per_kelvin           = -170e-6
ring_per_vdd              = 0.039
ring_per_vdig             = 0
pulse_delay_s_per_kelvin  = 0.1e-12
pulse_delay_s_per_vdd     = -100e-12
pulse_delay_s_per_vdig    = -100e-12
VALUES
} > tt/drift.txt
