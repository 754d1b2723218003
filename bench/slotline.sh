# slotline bench and the slot-line and PFD parts of the model's parameters, sourced by bench/run

# The slot bias settles over some 100 ns after the operating point, as every edge in a line kicks
# it. The first edge runs about 1 % slow, and from the third period on a delay is within 0.3 % of
# its final value. The lines run times the third pulse and the pulse run the third and fourth. The
# trim step, a ratio of two codes that move together, uses the first edge.
slotline_steady=3

# Codes, modes and timing of one slotline run. Trim mode starts at TRIM_FROM when it is off at
# first. Each deck stops itself once its last edge has fired, by ngspice's stop, so T_STOP only
# bounds a run whose edge never comes. T_CHECK is the deck's first stop, where it has one.
# usage: slotline_codes FILE TA TB TRIM_ON START_HIGH T_STOP T_STEP TIMED [T_CHECK [TRIM_FROM]]
slotline_codes() {
  cat > "$1" <<END
.param ta_code=$2 tb_code=$3 trim_a_on=$4 trim_b_on=$4 start_high=$5 trim_from=${10:-1}
.control
let t_stop = $6
let t_step = $7
let timed = $8
let t_check = ${9:-0}
let half = $(awk -v v="$vdd" 'BEGIN { print v / 2 }')
.endc
END
}

# Time of reference edge N, as slotline.cir drives it with the reference low at first
slotline_edge() {
  awk -v n="$1" 'BEGIN { printf "%.4g", 2e-9 + (n - 1) * 40e-9 }'
}

# First reference edge through taps 0 to 4 of both lines in trim mode, one line "NODE DELAY" a tap
# in NAME.delays
# usage: slotline_delay NAME TA TB
slotline_delay() {
  slotline_codes "$1.codes.spice" "$2" "$3" 1 1 150e-9 100e-12 1
  deck "$1" "$dir/$1.codes.spice" "$root/bench/slotline.cir" "$root/bench/slotline_delay.cir"
  simulate "$1"
  awk '$1 == "timed" {print $2, $3}' "$1.log" > "$1.delays"
  [ "$(wc -l < "$1.delays")" -eq 10 ] || { echo "bench/run: $1 timed too few taps" >&2; exit 1; }
}

# Cell delay of one line in seconds, from tap 0 to tap 4
cell_delay() {
  awk -v line="$2" '
    $1 == line "0" { first = $2 }
    $1 == line "4" { fourth = $2 }
    END {
      if (first == "" || fourth == "") exit 1
      printf "%.6g\n", (fourth - first) / 4
    }' "$1.delays"
}

# Lock pulses through both lines, "timed NODE DELAY WIDTH WIDTH_BEFORE", "timed pfd_up|pfd_dn WIDTH"
# and "timed refq DELAY" in NAME.log, with the waveforms in slotline.dat. The deck stops once the
# timed pulse has left tap 8 of both lines.
# usage: slotline_pulse NAME TA TB T_STEP PULSES
slotline_pulse() {
  local check
  check=$(awk -v t="$(slotline_edge "$5")" 'BEGIN { printf "%.4g", t + 20e-9 }')
  slotline_codes "$1.codes.spice" "$2" "$3" 0 0 "$(awk -v t="$check" 'BEGIN { printf "%.4g", t + 100e-9 }')" \
    "$4" "$5" "$check"
  deck "$1" "$dir/$1.codes.spice" "$root/bench/slotline.cir" "$root/bench/slotline_pulse.cir"
  simulate "$1"
  [ "$(grep -c '^timed [ab][0-8] \|^timed xslots' "$1.log")" -eq 18 ] || { echo "bench/run: $1 timed too few taps" >&2; exit 1; }
}

# Trims of each corner as trim leaves them, 5.00 ns a cell, which the loop bench presets too. The
# presets hold only at their corner's own process, supply, temperature and passives, so a run
# anywhere else (signoff sim --at, bench/crossings.toml) searches for its trims instead.
lock_trims() {
  local conditions
  conditions=$(awk -v p="${SIGNOFF_PROCESS:?}" -v v="${SIGNOFF_VDD:?}" -v t="${SIGNOFF_TEMP:?}" -v r="${SIGNOFF_RES:-typ}" \
    'BEGIN { printf "%s %.2f %g %s", p, v, t, r }')
  case "${SIGNOFF_CORNER:?} $conditions" in
    "tt tt 1.80 27 typ")                echo 29 29 ;;
    "ss_125C_1v71 ss 1.71 125 high")   echo 56 56 ;;
    "ff_n40C_1v89 ff 1.89 -40 low")    echo 13 13 ;;
    *) trim_search ;;
  esac
}

# Code of each line nearest 5.00 ns a cell, by bisection on the first edge's cell delay from
# delay runs, which fall with the code. The first edge runs about 1 % slow, well under a trim
# step. A line that cannot reach 5.00 ns at either end of the code is a trim failure.
trim_search() {
  local target=5e-9 line low high run=0
  declare -A cell low_code high_code middle
  slotline_delay search_top 63 63
  for line in a b; do
    cell[${line}0]=$(cell_delay step0 "$line")
    cell[${line}63]=$(cell_delay search_top "$line")
    awk -v slow="${cell[${line}0]}" -v fast="${cell[${line}63]}" -v t=$target 'BEGIN { exit !(slow >= t && fast <= t) }' || {
      echo "bench/run: line $line spans ${cell[${line}0]} to ${cell[${line}63]} s a cell, which misses 5.00 ns" >&2
      exit 1
    }
    low_code[$line]=0
    high_code[$line]=63
  done

  while [ $((high_code[a] - low_code[a])) -gt 1 ] || [ $((high_code[b] - low_code[b])) -gt 1 ]; do
    run=$((run + 1))
    for line in a b; do middle[$line]=$(( (low_code[$line] + high_code[$line]) / 2 )); done
    slotline_delay "search$run" "${middle[a]}" "${middle[b]}"
    for line in a b; do
      [ $((high_code[$line] - low_code[$line])) -gt 1 ] || continue
      cell[$line${middle[$line]}]=$(cell_delay "search$run" "$line")
      if awk -v d="${cell[$line${middle[$line]}]}" -v t=$target 'BEGIN { exit !(d > t) }'; then
        low_code[$line]=${middle[$line]}
      else
        high_code[$line]=${middle[$line]}
      fi
    done
  done

  for line in a b; do
    low=${low_code[$line]}
    high=${high_code[$line]}
    awk -v low="$low" -v high="$high" -v slow="${cell[$line$low]}" -v fast="${cell[$line$high]}" -v t=$target \
      'BEGIN { print (slow - t < t - fast) ? low : high }'
  done | paste -sd ' '
}

bench_slotline() {
  local line code trims trim_a trim_b cell_a
  declare -A cell

  # Trim step at the bottom of the range, where the current is lowest
  slotline_delay step0 0 0
  slotline_delay step1 1 1
  for line in a b; do
    for code in 0 1; do
      cell[$line$code]=$(cell_delay step$code $line)
      echo "cell_${line}_code${code}_first_ns = $(awk -v d="${cell[$line$code]}" 'BEGIN {printf "%.5g", d * 1e9}')"
    done
  done
  awk -v a0="${cell[a0]}" -v a1="${cell[a1]}" -v b0="${cell[b0]}" -v b1="${cell[b1]}" 'BEGIN {
    a = (a0 - a1) / a0 * 100; b = (b0 - b1) / b0 * 100
    printf "trim_step_a_pct = %.4g\ntrim_step_b_pct = %.4g\ntrim_step_pct = %.4g\n", a, b, (a > b ? a : b)
  }'

  # Lock pulses at the lock trims: four periods, of which the first two are left out, so each
  # line carries one up and one down pulse in the steady state
  trims=$(lock_trims)
  read -r trim_a trim_b <<< "$trims"
  echo "code_a = $trim_a"
  echo "code_b = $trim_b"
  slotline_pulse pulse "$trim_a" "$trim_b" 50e-12 4
  for line in a b; do
    awk -v line=$line '
      $1 == "timed" && $2 == line "0" { first = $3 }
      $1 == "timed" && $2 == "xslots." line "8" { last = $3 }
      END { if (first == "" || last == "") exit 1; printf "cell_%s_ns = %.5g\n", line, (last - first) / 8 * 1e9 }' pulse.log ||
      { echo "bench/run: the pulse run gave no tap 0 or tap 8 of line $line" >&2; exit 1; }
  done | tee pulse.cells
  cell_a=$(awk '$1 == "cell_a_ns" { print $3 }' pulse.cells)
  awk '$1 == "timed" && $2 ~ /^pfd_/ { printf "%s_ns = %.5g\n", $2, $3 * 1e9 }
       $1 == "timed" && $2 == "refq" { printf "refq_delay_ns = %.5g\n", $3 * 1e9 }' pulse.log
  "$measure" widths --vdd "$vdd" --cell-ns "$cell_a" --from-ns 80 \
    --swap 'v(xslots.swap_q)' --up 'v(up)' --dn 'v(dn)' \
    --a "$(echo v\(a{0..7}\) | tr ' ' ,),v(xslots.a8)" --b "$(echo v\(b{0..7}\) | tr ' ' ,),v(xslots.b8)" \
    slotline.dat
}

# Lines A and B at the codes given (0, 32 and 63 otherwise), one run a code: taps 0 to 7 and the
# width at tap 8 from the third lock pulse, then tap 8 and the sampler's clock from the reference
# two periods later in trim mode, at the sampler's pins. The model fits the delays between codes
# by the slot current's form. Each run also gives the PFD's lock pulse, which params_pfd reads.
params_lines() {
  local codes=("$@") code line tap trim_from check cell nearest refq
  [ ${#codes[@]} -gt 0 ] || codes=(0 32 63)
  : > lines.cells

  # Trim mode starts 46 ns after the timed pulse entered. The deck's first stop comes when the
  # trim edge is 20 ns into the lines and the timed pulse has left them even at code 0 and ss.
  trim_from=$(awk -v t="$(slotline_edge $slotline_steady)" 'BEGIN { printf "%.4g", t + 46e-9 }')
  check=$(awk -v t="$(slotline_edge $((slotline_steady + 2)))" 'BEGIN { printf "%.4g", t + 20e-9 }')
  # One run a code, side by side when the bench has the cores for it (lines_jobs)
  local -A run
  for code in $(printf '%s\n' "${codes[@]}" | sort -rn); do
    slotline_codes "lines$code.codes.spice" "$code" "$code" 0 0 "$(awk -v t="$check" 'BEGIN { printf "%.4g", t + 120e-9 }')" \
      100e-12 $slotline_steady "$check" "$trim_from"
    deck "lines$code" "$dir/lines$code.codes.spice" "$root/bench/slotline.cir" "$root/bench/slotline_lines.cir"
    simulate "lines$code" &
    run[$code]=$!
    [ "${lines_jobs:-1}" -gt 1 ] || { wait "${run[$code]}" || exit 1; unset "run[$code]"; }
  done
  local failed=0
  for code in "${!run[@]}"; do
    wait "${run[$code]}" || failed=1
  done
  [ $failed = 0 ] || exit 1

  for code in $(printf '%s\n' "${codes[@]}" | sort -rn); do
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
    cell=$(awk '$1 == "lock" && $2 == "xslots.a8" { printf "%.6g", ($3 - a0) / 8 } $1 == "lock" && $2 == "a0" { a0 = $3 }' "lines$code.log")
    [ -n "$cell" ] || { echo "bench/run: no cell delay at code $code" >&2; exit 1; }
    echo "$code $cell" >> lines.cells
  done

  # refq from the code nearest 5.00 ns a cell, since its replica runs on line A's bias
  nearest=$(lines_nearest)
  refq=$(awk '$1 == "lock" && $2 == "refq" { print $3 }' "lines$nearest.log")
  [ -n "$refq" ] || { echo "bench/run: no refq delay" >&2; exit 1; }
  param refq_delay "$refq"
}

# Code of the lines run whose cell delay is nearest 5.00 ns, the loop's own
lines_nearest() {
  [ -s lines.cells ] || { echo "bench/run: no lines run to read" >&2; exit 1; }
  awk '{ e = $2 - 5e-9; if (e < 0) e = -e; if (n++ == 0 || e < err) { err = e; c = $1 } } END { print c }' lines.cells
}

# Width of up and dn at the PFD with ref and div coincident, the mean of the two, from the lock
# pulse of the lines run nearest 5.00 ns a cell. params_lines must run first.
params_pfd() {
  local nearest t_rst
  nearest=$(lines_nearest)
  t_rst=$(awk '$1 == "lock" && $2 ~ /^pfd_/ { sum += $3; n++ } END { if (n == 2) printf "%.6g", sum / 2 }' "lines$nearest.log")
  [ -n "$t_rst" ] || { echo "bench/run: the lines run at code $nearest gave no PFD pulse widths" >&2; exit 1; }
  param t_rst "$t_rst"
}
