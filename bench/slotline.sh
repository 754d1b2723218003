# slotline bench and the slot-line and PFD parts of the model's parameters, sourced by bench/run

# The slot bias settles over some 100 ns after the operating point, as every edge in a line kicks
# it. The first edge runs about 1 % slow, and from the third period on a delay is within 0.3 % of
# its final value. Runs that feed the model or settle the nearest code time the third edge or
# pulse. The trim step, a ratio of two codes that move together, and the rails that give the
# first guess of the nearest code use the first edge.
slotline_steady=3

# Codes, modes and timing of one slotline run. Trim mode starts at TRIM_FROM when it is off at first.
# usage: slotline_codes FILE TA TB TRIM_ON START_HIGH T_STOP T_STEP TIMED TAPS PORTS [TRIM_FROM]
slotline_codes() {
  cat > "$1" <<END
.param ta_code=$2 tb_code=$3 trim_a_on=$4 trim_b_on=$4 start_high=$5 trim_from=${11:-1}
.control
let t_stop = $6
let t_step = $7
let timed = $8
set tap_list = ( $9 )
let ports = ${10}
.endc
END
}

# Run length that lets pulse TIMED reach tap TAPS at a code, from the cell delay at another code.
# The slot current is 40 LSB plus the code, and the delay goes nearly inversely with it.
# usage: slotline_stop TIMED TAPS CODE KNOWN_CODE KNOWN_CELL
slotline_stop() {
  awk -v timed="$1" -v taps="$2" -v c="$3" -v known="$4" -v cell="$5" 'BEGIN {
    printf "%.4g\n", 10e-9 + (timed - 1) * 40e-9 + (taps + 1.5) * 1.15 * cell * (40 + known) / (40 + c) }'
}

# Reference edge through both lines in trim mode, one line "NODE DELAY" a tap in NAME.delays. The
# reference rests high, so the timed edge enters a line that still carries the falling edge of
# the period before, as in trim mode. The short form times taps 0 to 4 alone.
# usage: slotline_delay NAME TA TB TIMED KNOWN_CODE KNOWN_CELL [short]
slotline_delay() {
  local last=8 ports=1 count=22 slow
  if [ "${7:-}" = short ]; then last=4; ports=0; count=10; fi
  slow=$(( $2 < $3 ? $2 : $3 ))
  slotline_codes "$1.codes.spice" "$2" "$3" 1 1 \
    "$(awk -v s="$(slotline_stop "$4" $last $slow "$5" "$6")" 'BEGIN { printf "%.4g", s + 5e-9 }')" 100e-12 "$4" \
    "$(seq -s ' ' 0 $last)" $ports
  deck "$1" "$dir/$1.codes.spice" "$root/bench/slotline.cir" "$root/bench/slotline_delay.cir"
  simulate "$1"
  awk '$1 == "timed" {print $2, $3}' "$1.log" > "$1.delays"
  [ "$(wc -l < "$1.delays")" -eq $count ] || { echo "bench/run: $1 timed too few taps" >&2; exit 1; }
}

# Lock pulses through both lines, "timed NODE DELAY WIDTH", "timed pfd_up|pfd_dn WIDTH" and
# "timed refq DELAY" in NAME.log, with the waveforms in slotline.dat
# usage: slotline_pulse NAME TA TB T_STEP PULSES TIMED KNOWN_CODE KNOWN_CELL
slotline_pulse() {
  local slow=$(( $2 < $3 ? $2 : $3 ))
  slotline_codes "$1.codes.spice" "$2" "$3" 0 0 "$(slotline_stop "$5" 8 $slow "$7" "$8")" "$4" "$6" "" 0
  deck "$1" "$dir/$1.codes.spice" "$root/bench/slotline.cir" "$root/bench/slotline_pulse.cir"
  simulate "$1"
  [ "$(grep -c '^timed [ab][0-8] \|^timed xslots' "$1.log")" -eq 18 ] || { echo "bench/run: $1 timed too few taps" >&2; exit 1; }
}

# Cell delay of one line in seconds, from tap 0 to the last tap timed
cell_delay() {
  awk -v line="$2" '
    $1 == line "0" { first = $2 }
    $1 == line "4" { fourth = $2 }
    $1 == "xslots." line "8" { last = $2 }
    END {
      if (first == "" || fourth == "") exit 1
      printf "%.6g\n", (last == "" ? (fourth - first) / 4 : (last - first) / 8)
    }' "$1.delays"
}

# Code whose cell delay is nearest the target, and 1 when the codes known bracket the target
# usage: slotline_nearest ARRAY LINE TARGET
slotline_nearest() {
  local -n known=$1
  local key
  for key in "${!known[@]}"; do
    if [ "${key:0:1}" = "$2" ]; then echo "${key:1} ${known[$key]}"; fi
  done | awk -v t="$3" '
    { e = $2 - t; if (e < 0) e = -e; if (n++ == 0 || e < err) { err = e; c = $1 } }
    $2 > t { above = 1 }
    $2 <= t { below = 1 }
    END { print c, (above && below) }'
}

bench_slotline() {
  local target=5e-9 line code
  declare -A cell best steady_cell next

  # Trim step at the bottom of the range, where the current is lowest, and both rails
  slotline_delay rail63 63 63 1 63 5e-9 short
  for line in a b; do cell[${line}63]=$(cell_delay rail63 $line); done
  slotline_delay rail0 0 0 1 63 "${cell[a63]}" short
  slotline_delay rail1 1 1 1 63 "${cell[a63]}" short
  for line in a b; do
    for code in 0 1; do cell[$line$code]=$(cell_delay rail$code $line); done
    for code in 0 1 63; do
      echo "cell_${line}_code${code}_first_ns = $(awk -v d="${cell[$line$code]}" 'BEGIN {printf "%.5g", d * 1e9}')"
    done
  done
  awk -v a0="${cell[a0]}" -v a1="${cell[a1]}" -v b0="${cell[b0]}" -v b1="${cell[b1]}" 'BEGIN {
    a = (a0 - a1) / a0 * 100; b = (b0 - b1) / b0 * 100
    printf "trim_step_a_pct = %.4g\ntrim_step_b_pct = %.4g\ntrim_step_pct = %.4g\n", a, b, (a > b ? a : b)
  }'

  # First guess of the nearest code from the rails, with the cell delay as d0 + k / (40 + code)
  for line in a b; do
    read -r best[$line] code <<< "$(awk -v t=$target -v d0="${cell[${line}0]}" -v d63="${cell[${line}63]}" 'BEGIN {
      k = (d0 - d63) / (1 / 40 - 1 / 103); base = d0 - k / 40
      c = (t > base) ? k / (t - base) - 40 : 63
      c = int(c + 0.5); if (c < 0) c = 0; if (c > 63) c = 63
      print c, (d0 > t && d63 <= t) }')"
    echo "range_ok_$line = $code"
  done

  # The nearest code is settled in the steady state, at the guess and, unless the guess lies within
  # 0.4 of a step of 5.00 ns on both lines, at its neighbour towards 5.00 ns. The step comes from
  # the rails' form, and 0.4 leaves room for it to be 20 % off.
  slotline_delay settle1 "${best[a]}" "${best[b]}" $slotline_steady 63 "${cell[a63]}"
  local close=0
  for line in a b; do
    steady_cell[$line${best[$line]}]=$(cell_delay settle1 $line)
    read -r next[$line] code <<< "$(awk -v t=$target -v c="${best[$line]}" -v d="${steady_cell[$line${best[$line]}]}" \
      -v d0="${cell[${line}0]}" -v d63="${cell[${line}63]}" 'BEGIN {
      k = (d0 - d63) / (1 / 40 - 1 / 103); step = k / ((40 + c) * (41 + c)); e = d - t
      n = (d > t) ? (c < 63 ? c + 1 : c) : (c > 0 ? c - 1 : c)
      print n, ((e < 0 ? -e : e) < 0.4 * step) }')"
    close=$((close + code))
  done
  if [ $close -lt 2 ]; then
    slotline_delay settle2 "${next[a]}" "${next[b]}" $slotline_steady 63 "${cell[a63]}"
    for line in a b; do steady_cell[$line${next[$line]}]=$(cell_delay settle2 $line); done
  fi
  for line in a b; do
    for key in "${!steady_cell[@]}"; do
      if [ "${key:0:1}" = $line ]; then
        echo "cell_${line}_code${key:1}_ns = $(awk -v d="${steady_cell[$key]}" 'BEGIN {printf "%.5g", d * 1e9}')"
      fi
    done
    best[$line]=$(slotline_nearest steady_cell $line $target)
    best[$line]=${best[$line]% *}
    cell[$line]=${steady_cell[$line${best[$line]}]}
    echo "code_$line = ${best[$line]}"
    echo "cell_${line}_ns = $(awk -v d="${cell[$line]}" 'BEGIN {printf "%.5g", d * 1e9}')"
  done

  # Lock pulses at the chosen codes: four periods, of which the first two are left out, so each
  # line carries one up and one down pulse in the steady state
  slotline_pulse pulse "${best[a]}" "${best[b]}" 50e-12 4 4 "${best[a]}" "${cell[a]}"
  awk '$1 == "timed" && $2 ~ /^pfd_/ { printf "%s_ns = %.5g\n", $2, $3 * 1e9 }
       $1 == "timed" && $2 == "refq" { printf "refq_delay_ns = %.5g\n", $3 * 1e9 }' pulse.log
  "$measure" widths --vdd "$vdd" --cell-ns "$(awk -v d="${cell[a]}" 'BEGIN {print d * 1e9}')" --from-ns 80 \
    --swap 'v(xslots.swap_q)' --up 'v(up)' --dn 'v(dn)' \
    --a "$(echo v\(a{0..7}\) | tr ' ' ,),v(xslots.a8)" --b "$(echo v\(b{0..7}\) | tr ' ' ,),v(xslots.b8)" \
    slotline.dat
}

# Lines A and B at the codes given (0, 32 and 63 otherwise), one run a code: taps 0 to 7 and the
# width at tap 8 from the third lock pulse, then tap 8 and the sampler's clock from the reference
# two periods later in trim mode, at the sampler's pins. The model fits the delays between codes
# by the slot current's form.
params_lines() {
  local codes=("$@") code line tap known_code=63 known_cell=5e-9 trim_from nearest refq
  [ ${#codes[@]} -gt 0 ] || codes=(0 32 63)
  : > lines.cells
  trim_from=$(awk -v timed=$slotline_steady 'BEGIN { printf "%.4g", 2e-9 + (timed - 1) * 40e-9 + 46e-9 }')
  for code in $(printf '%s\n' "${codes[@]}" | sort -rn); do
    slotline_codes "lines$code.codes.spice" "$code" "$code" 0 0 \
      "$(slotline_stop $((slotline_steady + 2)) 8 "$code" $known_code $known_cell)" 100e-12 $slotline_steady "" 0 "$trim_from"
    deck "lines$code" "$dir/lines$code.codes.spice" "$root/bench/slotline.cir" "$root/bench/slotline_lines.cir"
    simulate "lines$code"

    for line in a b; do
      for tap in 0 1 2 3 4 5 6 7; do
        awk -v line=$line -v tap=$tap -v code="$code" '
          $1 == "lock" && $2 == line tap { printf "line %s %d %d %.6g %.6g\n", toupper(line), code, tap, $3, $4; found = 1 }
          END { exit !found }' "lines$code.log" >> "$params" ||
          { echo "bench/run: lines$code timed no tap $line$tap" >&2; exit 1; }
      done

      # Line B shows at the sampler in trim mode, and line A takes the same select delays. The
      # sampler's clock is tap 0 of the line under trim through its own select.
      awk -v line=$line -v code="$code" '
        $1 == "lock" && $2 == "xslots." line "8" { width = $4 }
        $1 == "trim" { delay[$2] = $3 }
        END {
          if (width == "" || !("tap8" in delay) || !(("xslots." line "8") in delay) || !("xslots.b8" in delay)) exit 1
          if (!("tap0" in delay) || !((line "0") in delay) || !("b0" in delay)) exit 1
          d = delay["xslots." line "8"] + delay["tap8"] - delay["xslots.b8"]
          printf "line %s %d 8 %.6g %.6g\n", toupper(line), code, d, width
          printf "sampler_clock %s %d %.6g\n", toupper(line), code, delay[line "0"] + delay["tap0"] - delay["b0"]
        }' "lines$code.log" >> "$params" ||
        { echo "bench/run: no tap 8 or sampler clock of line $line at code $code" >&2; exit 1; }
    done
    known_cell=$(awk '$1 == "lock" && $2 == "xslots.a8" { printf "%.6g", ($3 - a0) / 8 } $1 == "lock" && $2 == "a0" { a0 = $3 }' "lines$code.log")
    [ -n "$known_cell" ] || { echo "bench/run: no cell delay at code $code" >&2; exit 1; }
    known_code=$code
    echo "$code $known_cell" >> lines.cells
  done

  # refq from the code nearest 5.00 ns a cell, since its replica runs on line A's bias
  nearest=$(awk '{ e = $2 - 5e-9; if (e < 0) e = -e; if (n++ == 0 || e < err) { err = e; c = $1 } } END { print c }' lines.cells)
  refq=$(awk '$1 == "lock" && $2 == "refq" { print $3 }' "lines$nearest.log")
  [ -n "$refq" ] || { echo "bench/run: no refq delay" >&2; exit 1; }
  param refq_delay "$refq"
}

# Width of up and dn at the PFD with ref and div coincident, the mean of the two. With mismatch
# the PFD can power up with an output already high, so the second pair of edges is timed.
params_pfd() {
  slotline_codes pfd.codes.spice 32 32 0 0 55e-9 50e-12 1 "" 0
  deck pfd "$dir/pfd.codes.spice" "$root/bench/slotline.cir" "$root/bench/slotline_reset.cir"
  simulate pfd
  local t_rst
  t_rst=$(awk '$1 == "timed" && $2 ~ /^pfd_/ { sum += $3; n++ } END { if (n == 2) printf "%.6g", sum / 2 }' pfd.log)
  [ -n "$t_rst" ] || { echo "bench/run: the PFD run gave no pulse widths" >&2; exit 1; }
  param t_rst "$t_rst"
}
