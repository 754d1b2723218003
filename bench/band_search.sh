# band_search bench, sourced by bench/run

# Reference periods after the restart: band search (100 periods of hold, then up to six windows of
# 32 and the gaps between them), acquisition and the lock count of 32, with some 60 to spare.
# BAND_SEARCH_PERIODS shortens the run to time a piece of it.
band_search_restart=4
band_search_periods=${BAND_SEARCH_PERIODS:-440}
band_search_first_ns=50

# A control write on reference edge EDGE that clears force_band and force_trim and sets restart,
# then an idle port, each 10 ns from the edge
band_search_control() {
  awk -v first="$1" -v edge="$2" '
    function bits(value, count,   text, i) {
      text = ""
      for (i = count - 1; i >= 0; i--) text = text " " int(value / 2 ^ i) % 2 "s"
      return text
    }
    function row(t, we, addr, data) {
      printf "%.1fe-9 0s 1s %ds%s%s\n", t, we, bits(addr, 4), bits(data, 8)
    }
    BEGIN {
      control = 1 + 2 + 4 + 128
      row(first + edge * 40 - 10, 1, 1, control)
      row(first + edge * 40 + 10, 0, 0, 0)
    }'
}

bench_band_search() {
  # the loop bench's band for 800 MHz and its trims, and the band below it to start from
  case ${SIGNOFF_CORNER:?} in
    tt)           band=14; trim=29 ;;
    ss_125C_1v71) band=15; trim=56 ;;
    ff_n40C_1v89) band=12; trim=13 ;;
    *) echo "bench/run: no preset codes for corner $SIGNOFF_CORNER" >&2; exit 2 ;;
  esac
  local image=$root/build/rtl/cosim_band.vvp
  [ -f "$image" ] || { echo "bench/run: $image is missing; run make cosim-band-image first" >&2; exit 2; }
  ln -sf "$image" cosim_logic.vvp
  grep -aq '/INPUT 19 "d_in"' cosim_logic.vvp && grep -aq '/OUTPUT 32 "d_out"' cosim_logic.vvp ||
    { echo "bench/run: cosim_band.vvp lacks the 19-bit d_in and 32-bit d_out that bench/logic.cir wires" >&2; exit 1; }

  # forced one band low with the loop bench's trims from vctl at vhold, then restarted with neither
  # forced
  loop_preset $((band - 1)) "$trim" "$trim" 32 > preset.vec
  band_search_control "$band_search_first_ns" "$band_search_restart" >> preset.vec
  awk -v first="$band_search_first_ns" -v restart="$band_search_restart" -v periods="$band_search_periods" 'BEGIN {
    printf ".param vpre=1.1 tref_first=%gn\n.control\n", first
    printf "let restart_after = %.12g\n", (first + (restart - 0.5) * 40) * 1e-9
    printf "let band_stop = %.12g\n.endc\n", (first + (restart + periods) * 40 + 20) * 1e-9
  }' > band_run.spice
  rm -f logic.txt windows.txt

  deck band_search "$root/analog/pll.spice" "$root/bench/stimulus.cir" "$root/bench/logic.cir" "$root/bench/count.cir" \
    "$dir/band_run.spice" "$root/bench/band_search.cir"
  loop_timed band_search
  cat band_search.minutes
  forward band_search restart_us vctl_end_v

  # what calibration chose, from the logic
  [ -f windows.txt ] || { echo "bench/run: the logic wrote no windows.txt" >&2; exit 1; }
  echo "windows = $(wc -l < windows.txt)"
  cat logic.txt
  reversals band_search.log
  grep -q '^band = ' logic.txt || { echo "bench/run: band search chose no band" >&2; exit 1; }
  forward band_search band_search_us

  if ! grep -Eq '^restart_to_lock_us += ' band_search.log; then
    echo "locked = 0"
    echo "bench/run: the loop was not locked at the end of the run" >&2
    exit 1
  fi
  forward band_search locked_us restart_to_lock_us
  echo "locked = 1"
}
