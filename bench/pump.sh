# Charge pump bench and the pump's part of the model's parameters, sourced by bench/run

pump_codes_all="8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32"

# Pump run timing, in ns
# A code change or a step of vctl leaves a tail of about 2 us in the DAC bias vbp, so every level
# is read after 5 us, when the current is within 0.02 % of the operating point. The step size
# grows to max_step on the tails, so the long dwells cost little.
pump_lead=20
pump_settle=8000
pump_dwell=5000
pump_tap_settle=6000
pump_fire_settle=6000
pump_hold_dwell=4000
pump_ramp=150
pump_max_step=2000

# Stimulus of one pump run: PWL sources, and the times that the measurement reads as vectors.
# Each code gets a slot. The code is clocked in by a refq pulse and the tap of line A is turned
# on, vctl steps up through its five levels with up on, then the tap of line B takes over and
# vctl steps back down with down on. After the last code come one firing of up and one of down
# at codes 8, 16, 24 and 32, and then the hold path at two levels around vhold.
pump_schedule() {
  awk -v codes="$*" -v lead="$pump_lead" -v settle="$pump_settle" -v dwell="$pump_dwell" \
      -v tap_settle="$pump_tap_settle" -v fire_settle="$pump_fire_settle" \
      -v hold_dwell="$pump_hold_dwell" -v ramp="$pump_ramp" -v max_step="$pump_max_step" '
    function level(name, t, v, rise) {
      if (v == now[name]) return
      add(name, t, now[name]); add(name, t + rise, v); now[name] = v
    }
    function add(name, t, v) { points[name] = points[name] sprintf(" %.10gn %s", t, v) }
    function logic(name, t, bit) { level(name, t, bit ? "{vdd}" : 0, 0.1) }
    function set_code(t, code,   bit) {
      for (bit = 0; bit < 6; bit++) logic("code" bit, t, int(code / 2 ^ bit) % 2)
      logic("refq", t + 2, 1); logic("refq", t + 6, 0)
    }
    function pulse(t) { logic("ref", t, 0); logic("ref", t + 1.5, 1) }
    function fire(t,   x) {
      for (x = -1; x < -0.05; x += 0.1) add("ref", t + x, "{vdd}")
      pulse(t)
      for (x = 1.7; x < 15.05; x += 0.1) add("ref", t + x, "{vdd}")
    }
    function mark(vector, position, t) { marks = marks sprintf("let %s[%d] = %.10gn\n", vector, position, t) }
    BEGIN {
      split("code0 code1 code2 code3 code4 code5 refq a_hold b_hold swap fire hold", names)
      for (i in names) { now[names[i]] = 0; add(names[i], 0, 0) }
      now["ref"] = "{vdd}"; add("ref", 0, "{vdd}")
      now["vctl"] = 0.5; add("vctl", 0, 0.5)

      # static currents, each level read at the end of its dwell
      count = split(codes, list)
      t = lead
      for (k = 1; k <= count; k++) {
        set_code(t, list[k])
        mark("check_from", k - 1, t + 50)
        logic("b_hold", t, 0); logic("a_hold", t, 1)
        t += settle
        for (j = 0; j < 5; j++) {
          if (j > 0) level("vctl", t, 0.5 + 0.2 * j, ramp)
          t += dwell
          mark("up_at", 5 * (k - 1) + j, t)
        }
        logic("a_hold", t, 0); logic("b_hold", t, 1)
        t += tap_settle
        for (j = 4; j >= 0; j--) {
          if (j < 4) level("vctl", t, 0.5 + 0.2 * j, ramp)
          t += dwell
          mark("dn_at", 5 * (k - 1) + j, t)
        }
        mark("check_to", k - 1, t)
      }

      # firings at the lock level, up through tap 0 of line A, then down through the same tap
      # with swap turned
      # The ref source gets a corner every 100 ps around each firing. A PWL corner is a
      # breakpoint, so this bounds the step where the charge is integrated, which the error
      # control alone does not after a long flat stretch.
      logic("b_hold", t, 0)
      level("vctl", t, 1.1, ramp)
      pulse(t + 10)
      logic("fire", t + 30, 1)
      t += 50
      for (m = 0; m < 4; m++) {
        logic("swap", t - 2, 0)
        set_code(t, 8 * (m + 1))
        t += fire_settle
        mark("fire_at", m, t)
        fire(t)
        logic("swap", t + 35, 1); logic("refq", t + 38, 1); logic("refq", t + 42, 0)
        fire(t + 60)
        t += 100
      }

      # hold path
      logic("hold", t, 1)
      level("vctl", t, 1.08, ramp)
      t += hold_dwell
      mark("hold_at", 0, t)
      level("vctl", t, 1.12, ramp)
      t += hold_dwell
      mark("hold_at", 1, t)

      source["code0"] = "vcode0 code0_in"; source["code1"] = "vcode1 code1_in"
      source["code2"] = "vcode2 code2_in"; source["code3"] = "vcode3 code3_in"
      source["code4"] = "vcode4 code4_in"; source["code5"] = "vcode5 code5_in"
      source["refq"] = "vrefq refq_in"; source["a_hold"] = "va_src a_hold"
      source["b_hold"] = "vb_src b_hold"; source["swap"] = "vswap swap_in"
      source["fire"] = "vfire fire"; source["hold"] = "vhold_ctl hold_in"
      source["ref"] = "vref ref_in"; source["vctl"] = "vctl_src vctl"
      print "* Pump run stimulus, codes " codes
      split("code0 code1 code2 code3 code4 code5 refq a_hold b_hold swap fire hold ref vctl", order)
      for (i = 1; i <= 14; i++) {
        name = order[i]
        printf "%s 0 pwl(", source[name]
        n = split(points[name], word, " ")
        for (w = 1; w <= n; w += 2) printf "%s%s %s", (w % 8 == 1 ? "\n+ " : " "), word[w], word[w + 1]
        print ")"
      }
      print ".control"
      printf "set codes = ( %s )\nset stop = %.10gn\nset max_step = %.10gn\n", codes, t + 10, max_step
      # ngspice takes a vector of length 1 as a scalar and refuses to index it, so a run of one
      # code gets a spare element
      slots = count > 1 ? count : 2
      printf "let up_at = vector(%d)\nlet dn_at = vector(%d)\n", 5 * count, 5 * count
      printf "let check_from = vector(%d)\nlet check_to = vector(%d)\n", slots, slots
      printf "let fire_at = vector(4)\nlet hold_at = vector(2)\n%s", marks
      print ".endc"
    }' > pump_schedule.cir
}

# One transient run. The registers take every code on refq edges, so no operating point has to
# find a register state.
pump_run() {
  pump_schedule "$@"
  deck pump "$root/bench/pump.cir" "$dir/pump_schedule.cir" "$root/bench/pump_measure.cir"
  simulate pump
}

bench_pump() {
  pump_run $pump_codes_all
  forward pump mismatch_pct mismatch_code mismatch_vctl charge_up_fc charge_dn_fc charge_diff_fc \
    charge_offset_ps t_x_ns tap_width_ns hold_r_ohm
}

# params_pump [CODE...] measures the static currents at the codes given, every code 8 to 32 by
# default. Charges per firing and t_x are written for every code 8 to 32 in any case.
params_pump() {
  local codes code
  codes=$(tr ' ' '\n' <<< "${*:-$pump_codes_all}" | sort -nu | tr '\n' ' ')
  for code in $codes; do
    [[ $code =~ ^[0-9]+$ ]] && [ "$code" -ge 8 ] && [ "$code" -le 32 ] \
      || { echo "bench/run: params_pump takes codes 8 to 32, not $code" >&2; exit 2; }
  done
  pump_run $codes

  local count lines
  count=$(wc -w <<< "$codes")
  lines=$(grep -c '^pump_i ' pump.log || true)
  [ "$lines" -eq $((5 * count)) ] || { echo "bench/run: pump.spice printed $lines pump_i lines, not $((5 * count))" >&2; exit 1; }
  lines=$(grep -c '^pump_q ' pump.log || true)
  [ "$lines" -eq 25 ] || { echo "bench/run: pump.spice printed $lines pump_q lines, not 25" >&2; exit 1; }
  grep -c '^t_x ' pump.log | grep -qx 1 || { echo "bench/run: pump.spice printed no single t_x" >&2; exit 1; }

  local name level up down
  while read -r name code level up down; do
    param pump_i "$code" "$level" "$up" "$down"
  done < <(grep '^pump_i ' pump.log)
  while read -r name code up down; do
    param pump_q "$code" "$up" "$down"
  done < <(grep '^pump_q ' pump.log)
  param t_x "$(awk '$1 == "t_x" {print $2}' pump.log)"
}
