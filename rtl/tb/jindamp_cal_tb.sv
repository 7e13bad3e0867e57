// jindamp_cal_tb: self-checking Icarus bench of the offset-trim search against a model of the comparator and trim DAC.
`timescale 1ns / 1ps

module jindamp_cal_tb;

  localparam real        T     = 1000.0;     // 1 MHz calibration clock, ns
  localparam logic [5:0] MID   = 6'b100000;
  localparam int         N_CAL = 17;         // clk periods from en to done, cal_en high (README, Pins)
  localparam int         N_SKIP = 5;         // the same with cal_en low
  localparam int         CAL_RISE = 3;       // cal rises at en's third clk edge (two-flop synchroniser),
                                             // where cal_en and heavy_load are read
  localparam int         CAL_FALL = 15;      // and falls at the edge that decides bit 0
  localparam int         N_HL_MAX = 60;      // en to done in the heavy-load mode, at most

  // Figures printed by the transistor benches, typed in:
  localparam real IU_NA   = 20.10;           // unit current, nA (bench trimdac, iu_na, typical)
  localparam real LSB_TYP = 0.2010;          // LSB at gm1 = 200 uS, mV (bench trimdac, lsb_mv, typical)
  localparam real GM1_MIN = 196.5;           // gm1 at slow_hot, uS (bench stage1, gm1_us)
  localparam real GM1_MAX = 324.8;           // gm1 at fast_cold, uS (bench stage1, gm1_us)
  // The DNL is below 1e-4 LSB (bench trimdac, dnl_max_lsb), far under the sweep's LSB/16 step,
  // so the DAC is modelled with exact binary weights. Polarity (bench dr4_polarity): comp is
  // high at code 111111 and low at 000000, i.e. comp = 1 when the correction exceeds the offset.
  localparam real T_COMP_DR1 = 830.0;        // comparator's response to a code step, ns: the largest
                                             // crossing of bench dr1_comparator (extracted), 0.83 us
  localparam real T_COMP_MAX = 1500.0;       // and the limit of that bench, 1.5 us
  // The heavy-load mode's comparator: the largest crossing of bench dr1_comparator with
  // hl = 1 and 1 nF (slow_cold; the tail at 1/8 and the DAC at 1/3 of their current), 5.73 us
  localparam real T_COMP_HL  = 5730.0;

  logic       clk = 1'b0, en, cal_en = 1'b0, heavy_load = 1'b0;
  logic       comp;
  logic       cal, done, hl;
  logic [5:0] trim;

  jindamp_cal dut (.clk, .en, .cal_en, .heavy_load, .comp, .cal, .trim, .done, .hl);

  // ---- the two modes' timing in clk edges after en's rise; K, W and R are read from the
  // RTL, and the mode's en-to-done limit is checked on its own
  bit heavy = 1'b0;                          // heavy_load set by enable() before en rises
  bit mode  = 1'b0;                          // the mode of the running search, read at CAL_RISE

  function automatic int decide_edge(input bit m, input int j);  // edge that decides bit j
    return m ? CAL_RISE + dut.W + (6 - j) * dut.K : CAL_RISE + (6 - j) * 2;
  endfunction

  function automatic int cal_fall(input bit m);
    return m ? decide_edge(1'b1, 0) : CAL_FALL;
  endfunction

  function automatic int done_edge(input bit m, input bit ce);
    if (!m) return ce ? N_CAL : N_SKIP;
    return (ce ? cal_fall(1'b1) : CAL_RISE) + dut.R;
  endfunction

  // ---- clock: runs while clk_run is set, and holds its level while not
  bit clk_run = 1'b1;
  always #(T / 2) if (clk_run) clk = ~clk;

  // ---- comparator and trim DAC
  // Net DAC current into v1 is (2c - 63 - cal) Iu (bench trimdac), so the input-referred
  // correction is (c - 31.5 - cal/2) LSB with LSB = 2 Iu / gm1: the half-LSB unit is on
  // only during the search and centres the residual (design review DR-3).
  real x_mv   = 0.0;                         // input offset
  real lsb_mv = LSB_TYP;
  real t_comp = T_COMP_DR1;

  function automatic real corr_mv(input logic [5:0] c, input logic k, input real lsb);
    return (real'(c) - 31.5 - (k ? 0.5 : 0.0)) * lsb;
  endfunction

  logic comp_now, comp_slow;
  assign comp_now = corr_mv(trim, cal, lsb_mv) > x_mv;
  always @(comp_now) comp_slow <= #(t_comp) comp_now;   // transport delay of the amplifier
  initial comp_slow = 1'b0;

  bit comp_wrong = 1'b0;                     // inverts the comparator (decision-edge cases)
  assign comp = comp_wrong ? ~comp_now : comp_slow;

  // ---- bookkeeping
  int  failures = 0, cases = 0, n_msg = 0;
  real res_max = 0.0;

  task automatic fail(input string what);
    failures++;
    if (n_msg < 30) $display("FAIL at %.3f us: %s", $realtime / 1000.0, what);
    n_msg++;
  endtask

  // The floor rule of the RTL with the half unit: the search keeps a bit while the trial's
  // correction (c - 32) LSB does not exceed x, and so ends on floor(x/LSB) + 32, in 0..63.
  // x is k/16 LSB throughout, so the rule is taken on the integer k.
  function automatic logic [5:0] floor_code(input int k16);
    int c = (k16 >>> 4) + 32;
    return c < 0 ? 6'd0 : c > 63 ? 6'd63 : 6'(c);
  endfunction

  // ---- period monitor: each output one nanosecond after every clk rise
  int  n_edge = 0;                           // clk rises since en rose
  real t_en = 0.0;
  bit  check_time = 1'b1;                    // off while the clock is stopped on purpose

  logic [5:0] trim_last = MID;               // trim at the edge before
  int         bit_next;                      // the bit whose decision is due next

  // hl is low while en is low and until the reading edge, then holds the mode
  function automatic logic hl_want();
    return en && n_edge >= CAL_RISE ? mode : 1'b0;
  endfunction

  always @(negedge en) n_edge = 0;

  always @(posedge clk) begin
    #1;
    if (!en) begin
      if (cal !== 1'b0 || done !== 1'b0 || trim !== MID)
        fail($sformatf("en low: cal %b done %b trim %b, not 0 0 100000", cal, done, trim));
      if (hl !== 1'b0)
        fail($sformatf("en low: hl %b, heavy_load %b", hl, heavy_load));
      trim_last = MID;
    end else begin
      n_edge++;
      if (hl !== hl_want())
        fail($sformatf("mode %b, edge %0d: hl %b", mode, n_edge, hl));
      if (cal_en) begin
        if (cal !== (n_edge >= CAL_RISE && n_edge < cal_fall(mode)))
          fail($sformatf("cal_en high, mode %b, edge %0d: cal = %b", mode, n_edge, cal));
        if (done !== (n_edge >= done_edge(mode, 1'b1)))
          fail($sformatf("cal_en high, mode %b, edge %0d: done = %b", mode, n_edge, done));

        // trim moves only at a deciding edge, and there (bits 5 to 1) puts the next bit on trial
        bit_next = 5;
        while (bit_next >= 0 && decide_edge(mode, bit_next) < n_edge) bit_next--;
        if (bit_next >= 0 && decide_edge(mode, bit_next) == n_edge) begin
          if (bit_next > 0 && (trim & 6'((1 << bit_next) - 1)) !== 6'(1 << (bit_next - 1)))
            fail($sformatf("mode %b, edge %0d decides bit %0d: trim %b", mode, n_edge,
                           bit_next, trim));
        end else if (trim !== trim_last) begin
          fail($sformatf("mode %b, edge %0d decides no bit: trim %b to %b", mode, n_edge,
                         trim_last, trim));
        end
      end else begin
        if (cal !== 1'b0 || trim !== MID)
          fail($sformatf("cal_en low, mode %b, edge %0d: cal %b trim %b", mode, n_edge, cal, trim));
        if (done !== (n_edge >= done_edge(mode, 1'b0)))
          fail($sformatf("cal_en low, mode %b, edge %0d: done = %b", mode, n_edge, done));
      end
      trim_last = trim;
    end
  end

  // a move of heavy_load alone never moves hl
  always @(heavy_load) begin
    #0.001;
    if (hl !== hl_want())
      fail($sformatf("en %b, edge %0d: heavy_load to %b moved hl to %b", en, n_edge, heavy_load,
                     hl));
  end

  real n_done;
  int  n_max;
  always @(posedge done) begin
    n_done = ($realtime - t_en) / T;
    n_max  = done_edge(mode, cal_en);
    if (!en) begin
      fail("done rose with en low");
    end else if (check_time) begin
      if (n_done <= n_max - 1 || n_done > n_max)
        fail($sformatf("mode %b: done %.3f periods after en, not within (%0d, %0d]", mode, n_done,
                       n_max - 1, n_max));
      if (mode && n_done > N_HL_MAX)
        fail($sformatf("heavy-load mode: done %.3f periods after en, limit %0d", n_done, N_HL_MAX));
    end
  end

  // ---- en rises 0.3 T after a clk rise, heavy_load set 0.1 T before; en falls
  // (asynchronously) and is checked at once
  task automatic enable(input bit ce);
    cal_en = ce;
    @(posedge clk);
    #(0.2 * T);
    heavy_load = heavy;
    #(0.1 * T);
    mode = heavy;
    en = 1'b1;
    t_en = $realtime;
  endtask

  task automatic disable_now();
    en = 1'b0;
    #0.001;
    if (cal !== 1'b0 || done !== 1'b0 || trim !== MID)
      fail($sformatf("1 ps after en fell: cal %b done %b trim %b", cal, done, trim));
    if (hl !== 1'b0)
      fail($sformatf("1 ps after en fell: hl %b", hl));
  endtask

  task automatic wait_edges(input int n);
    wait (n_edge >= n);
    #1;                                      // after the monitor's sample of that edge
  endtask

  // a full search at x = k16/16 LSB; returns the code held at done
  task automatic search(input int k16, output logic [5:0] code);
    x_mv = k16 * lsb_mv / 16.0;
    enable(1'b1);
    wait_edges(done_edge(mode, 1'b1) + 2);
    code = trim;
    cases++;
    if (done !== 1'b1) fail($sformatf("x = %0d/16 LSB: no done", k16));
    @(posedge clk);
    #(0.6 * T);
    disable_now();
  endtask

  task automatic check_code(input int k16, input logic [5:0] code, input string where);
    logic [5:0] want = floor_code(k16);
    if (code !== want)
      fail($sformatf("%s: x = %0d/16 LSB (LSB %.4f mV): code %b, floor rule %b",
                     where, k16, lsb_mv, code, want));
  endtask

  // a search in the mode that heavy sets, started by the caller: hl and done at its end,
  // the code it found (mid-scale with cal_en low), then en low
  task automatic check_mode_case(input string what, input int k16);
    wait_edges(done_edge(heavy, cal_en) + 2);
    cases++;
    if (hl !== heavy || done !== 1'b1)
      fail($sformatf("%s: hl %b done %b", what, hl, done));
    if (cal_en)
      check_code(k16, trim, what);
    else if (trim !== MID)
      fail($sformatf("%s: trim %b", what, trim));
    @(posedge clk);
    #(0.6 * T);
    disable_now();
  endtask

  // LSB = 2 Iu / gm1 (mV with Iu in nA and gm1 in uS). The heavy-load mode cuts the DAC's
  // units and gm1 alike (both at 1/8 current, the pair in weak inversion), so its sweep
  // is run at the typical LSB.
  real lsb_list[5]   = '{LSB_TYP, 2.0 * IU_NA / GM1_MIN, 2.0 * IU_NA / GM1_MAX, LSB_TYP, LSB_TYP};
  real t_comp_list[5] = '{T_COMP_DR1, T_COMP_DR1, T_COMP_DR1, T_COMP_MAX, T_COMP_HL};
  bit  heavy_list[5] = '{1'b0, 1'b0, 1'b0, 1'b0, 1'b1};
  int  fall_edges[10] = '{1, 2, 3, 4, 8, 14, 15, 16, 17, 20};
  int  skip_k[3]     = '{-16 * 20 - 3, 7, 16 * 25 + 9};
  int  stop_edges[6] = '{2, 3, 4, 9, 14, 16};
  int  toggle_edges[6] = '{3, 4, 9, 14, 15, 18};
  bit  modes[2]      = '{1'b0, 1'b1};
  bit  cal_ens[2]    = '{1'b1, 1'b0};
  real phases[3]     = '{0.02, 0.3, 0.98};   // en's rise after a clk rise, in periods
  real lags[2]       = '{0.0, 1.0};          // heavy_load's move after en's rise, in periods
  // heavy_load back to the mode 1 ns after en, midway between edges 2 and 3, and 10 ns
  // before the reading edge; ns after the clk rise before en
  real backs[3]      = '{0.3 * T + 1, 2.5 * T, 3.0 * T - 10};
  int  dec_k[2]      = '{16 * 10 + 5, -16 * 13 - 11};
  // the mode's edges of the same cases, from K, W and R (set at time zero)
  int  hl_fall_edges[14], hl_stop_edges[6], hl_toggle_edges[6];

  // ---- the checks
  logic [5:0] code, ref_code;
  logic [8:0] held;
  logic [5:0] right, upper, flip;            // decision-edge cases: code, bits above j, bit j flipped
  int         e_set, e_dec;
  real        res;
  int         k_ref;
  string      what;

  initial begin
    #0 en = 1'b0;                            // X to 0 once every process waits: the reset at power-up
    hl_fall_edges = '{1, 2, CAL_RISE, CAL_RISE + 1, CAL_RISE + dut.W, decide_edge(1'b1, 5) - 1,
                      decide_edge(1'b1, 5), decide_edge(1'b1, 3) + 1, cal_fall(1'b1) - 1,
                      cal_fall(1'b1), cal_fall(1'b1) + 1, done_edge(1'b1, 1'b1) - 1,
                      done_edge(1'b1, 1'b1), done_edge(1'b1, 1'b1) + 3};
    hl_stop_edges = '{2, CAL_RISE + 1, decide_edge(1'b1, 5) - 1, decide_edge(1'b1, 2) + 2,
                      cal_fall(1'b1) + 1, done_edge(1'b1, 1'b1) - 1};
    hl_toggle_edges = '{CAL_RISE, CAL_RISE + dut.W, decide_edge(1'b1, 5) - 1, decide_edge(1'b1, 2),
                        cal_fall(1'b1), done_edge(1'b1, 1'b1) + 1};
    #(2.2 * T);

    // 1. DR-3's sweep: the offset over the trim range and two LSB beyond, in LSB/16 steps,
    // at the LSB of the typical bench and at the ends of gm1's range; then once more at the
    // typical LSB with the slowest comparator, which still shows the last bit at the middle
    // edge; and last in the heavy-load mode with its slower comparator.
    foreach (lsb_list[i]) begin
      lsb_mv = lsb_list[i];
      t_comp = t_comp_list[i];
      heavy  = heavy_list[i];
      for (int k = -34 * 16; k <= 34 * 16; k++) begin
        search(k, code);
        check_code(k, code, heavy ? "sweep, heavy-load mode" : "sweep");
        if (k >= -32 * 16 && k <= 32 * 16) begin
          res = (x_mv - corr_mv(code, 1'b0, lsb_mv)) / lsb_mv;
          if (res < 0) res = -res;
          if (res > res_max) res_max = res;
          if (res > 0.5 + 1e-9)
            fail($sformatf("x = %0d/16 LSB, mode %b: residual %.4f LSB", k, heavy, res));
        end
      end
    end
    lsb_mv = LSB_TYP;
    t_comp = T_COMP_DR1;
    heavy  = 1'b0;

    // 2. en falls in the middle of a search (and later) and rises again; in the mode the
    // next search alternates between the modes.
    foreach (fall_edges[i]) begin
      x_mv = -9.25 * lsb_mv;
      enable(1'b1);
      wait_edges(fall_edges[i]);
      #(0.6 * T - 2);
      disable_now();
      repeat (2) @(posedge clk);
      k_ref = 16 * 13 + 11;                  // a code far from the interrupted one
      search(k_ref, code);
      check_code(k_ref, code, $sformatf("after en fell at edge %0d", fall_edges[i]));
    end
    foreach (hl_fall_edges[i]) begin
      x_mv = -9.25 * lsb_mv;
      heavy = 1'b1;
      enable(1'b1);
      wait_edges(hl_fall_edges[i]);
      #(0.6 * T - 2);
      disable_now();
      repeat (2) @(posedge clk);
      heavy = i % 2 == 0;
      k_ref = 16 * 13 + 11;
      search(k_ref, code);
      check_code(k_ref, code, $sformatf("mode %b after en fell at edge %0d in the mode", heavy,
                                        hl_fall_edges[i]));
    end
    // en falls with the clock stopped: the reset needs no clock edge
    foreach (modes[i]) begin
      heavy = modes[i];
      x_mv = 7.5 * lsb_mv;
      enable(1'b1);
      wait_edges(9);
      clk_run = 1'b0;
      #(0.8 * T);
      disable_now();
      #(2 * T);
      clk_run = 1'b1;
      k_ref = -16 * 21 - 5;
      search(k_ref, code);
      check_code(k_ref, code, $sformatf("mode %b, after en fell with the clock stopped", heavy));
    end
    heavy = 1'b0;

    // 3. cal_en low: no search, mid-scale kept, done after five periods (R + 3 in the mode).
    foreach (modes[m]) begin
      heavy = modes[m];
      foreach (skip_k[i]) begin
        x_mv = skip_k[i] * lsb_mv / 16.0;
        enable(1'b0);
        wait_edges(done_edge(heavy, 1'b0) + 6);
        cases++;
        if (trim !== MID || done !== 1'b1 || hl !== heavy)
          fail($sformatf("cal_en low, mode %b: trim %b done %b hl %b", heavy, trim, done, hl));
        @(posedge clk);
        #(0.6 * T);
        disable_now();
      end
    end
    heavy = 1'b0;

    // 4. The clock stopped in a search, at either level, and restarted.
    foreach (modes[m]) begin
      heavy = modes[m];
      k_ref = 16 * 5 + 9;
      search(k_ref, ref_code);
      check_code(k_ref, ref_code, $sformatf("mode %b, before the clock stops", heavy));
      foreach (stop_edges[i]) begin
        x_mv = k_ref * lsb_mv / 16.0;
        enable(1'b1);
        wait_edges(heavy ? hl_stop_edges[i] : stop_edges[i]);
        if (i % 2) @(negedge clk);           // stop low, else high
        check_time = 1'b0;
        clk_run = 1'b0;
        held = {cal, trim, done, hl};
        repeat (40) begin
          #(0.25 * T);
          if ({cal, trim, done, hl} !== held)
            fail($sformatf("mode %b, clock stopped after edge %0d: outputs moved", heavy,
                           heavy ? hl_stop_edges[i] : stop_edges[i]));
        end
        clk_run = 1'b1;
        wait_edges(done_edge(heavy, 1'b1) + 2);
        cases++;
        if (done !== 1'b1 || trim !== ref_code)
          fail($sformatf("mode %b, clock stopped after edge %0d: code %b, %b without the stop",
                         heavy, heavy ? hl_stop_edges[i] : stop_edges[i], trim, ref_code));
        @(posedge clk);
        #(0.6 * T);
        disable_now();
        check_time = 1'b1;
      end
    end
    heavy = 1'b0;

    // 5. comp changes between the periods of a bit. Bit j is set at the edge that decides bit
    // j + 1 (cal's rise for bit 5) and decided at decide_edge() from comp at that edge; comp
    // at the edges between, and in the mode during the wait W, is not read. These cases
    // look at which edge reads comp, so the comparator keeps its normal delay in the mode.
    foreach (modes[m]) begin
      heavy = modes[m];
      foreach (dec_k[n]) begin
        for (int j = 5; j >= 0; j--) begin
          e_set = j == 5 ? CAL_RISE : decide_edge(heavy, j + 1);
          e_dec = decide_edge(heavy, j);
          right = floor_code(dec_k[n]);
          upper = right & ~6'((1 << (j + 1)) - 1);
          flip  = upper | (right[j] ? 6'((1 << j) - 1) : 6'(1 << j));

          // (a) wrong through every period but the last half before the deciding edge
          x_mv = dec_k[n] * lsb_mv / 16.0;
          enable(1'b1);
          wait_edges(e_set);
          comp_wrong = 1'b1;
          wait_edges(e_dec - 1);
          #(0.5 * T - 1);
          comp_wrong = 1'b0;
          wait_edges(done_edge(heavy, 1'b1) + 2);
          cases++;
          if (trim !== right)
            fail($sformatf("mode %b, bit %0d, comp wrong until after the middle edge: code %b, not %b",
                           heavy, j, trim, right));
          @(posedge clk);
          #(0.6 * T);
          disable_now();

          // (b) right at the middle edges, wrong around the deciding edge: that bit goes the
          // other way and the bits after it follow the offset (all ones or all zeros)
          enable(1'b1);
          wait_edges(e_dec - 1);
          #(0.5 * T - 2);
          comp_wrong = 1'b1;
          @(posedge clk);
          #1;
          comp_wrong = 1'b0;
          wait_edges(done_edge(heavy, 1'b1) + 2);
          cases++;
          if (trim !== flip)
            fail($sformatf("mode %b, bit %0d, comp wrong at the deciding edge: code %b, not %b",
                           heavy, j, trim, flip));
          @(posedge clk);
          #(0.6 * T);
          disable_now();
        end
      end
    end
    heavy = 1'b0;

    // 6. heavy_load is read with cal_en at edge CAL_RISE, two to three periods after en
    // rises. (a) It moves to the mode at the instant en rises, or one period later, with en
    // early, midway or late in a clock period and cal_en high or low.
    foreach (modes[m]) begin
      foreach (lags[l]) begin
        foreach (phases[p]) begin
          foreach (cal_ens[c]) begin
            k_ref = 16 * 7 + 3;
            x_mv = k_ref * lsb_mv / 16.0;
            heavy = modes[m];
            heavy_load = ~heavy;
            cal_en = cal_ens[c];
            @(posedge clk);
            #(phases[p] * T);
            mode = heavy;
            if (lags[l] == 0.0) heavy_load = heavy;
            en = 1'b1;
            t_en = $realtime;
            if (lags[l] != 0.0) begin
              #(lags[l] * T);
              heavy_load = heavy;
            end
            what = $sformatf("heavy_load to %b at en + %.0f T, en %.2f T after clk, cal_en %b",
                             heavy, lags[l], phases[p], cal_en);
            check_mode_case(what, k_ref);
          end
        end
      end
    end
    cal_en = 1'b1;

    // (b) heavy_load leaves the mode 1 ns before en rises and is back before the reading
    // edge: the value at that edge holds for the whole search.
    foreach (modes[m]) begin
      foreach (backs[b]) begin
        k_ref = 16 * 7 + 3;
        x_mv = k_ref * lsb_mv / 16.0;
        heavy = modes[m];
        heavy_load = heavy;
        @(posedge clk);
        #(0.3 * T - 1);
        heavy_load = ~heavy;
        #1;
        mode = heavy;
        en = 1'b1;
        t_en = $realtime;
        #(backs[b] - 0.3 * T);
        heavy_load = heavy;
        what = $sformatf("heavy_load %b only around en's rise, back %.0f ns after it", ~heavy,
                         backs[b] - 0.3 * T);
        check_mode_case(what, k_ref);
      end
    end

    // (c) heavy_load changes after the reading edge, in every phase of the search: ignored
    // until en falls, then read by the next enable.
    foreach (modes[m]) begin
      foreach (hl_toggle_edges[i]) begin
        k_ref = -16 * 17 - 9;
        x_mv = k_ref * lsb_mv / 16.0;
        heavy = modes[m];
        enable(1'b1);
        wait_edges(heavy ? hl_toggle_edges[i] : toggle_edges[i]);
        #(0.5 * T);
        heavy_load = ~heavy;
        wait_edges(done_edge(heavy, 1'b1) + 2);
        cases++;
        if (hl !== heavy)
          fail($sformatf("mode %b: heavy_load changed at edge %0d reached hl", heavy,
                         heavy ? hl_toggle_edges[i] : toggle_edges[i]));
        check_code(k_ref, trim, $sformatf("mode %b, heavy_load changed at edge %0d", heavy,
                                          heavy ? hl_toggle_edges[i] : toggle_edges[i]));
        @(posedge clk);
        #(0.6 * T);
        disable_now();

        heavy = ~heavy;                      // the value left on the pin
        search(k_ref, code);
        check_code(k_ref, code, $sformatf("mode %b, the enable after the change", heavy));
      end
    end

    // and with cal_en low, in the recovery and after done
    foreach (modes[m]) begin
      for (int r = 0; r < 2; r++) begin
        heavy = modes[m];
        enable(1'b0);
        e_set = r == 0 ? CAL_RISE : done_edge(heavy, 1'b0) + 1;
        wait_edges(e_set);
        #(0.5 * T);
        heavy_load = ~heavy;
        wait_edges(done_edge(heavy, 1'b0) + 3);
        cases++;
        if (hl !== heavy || done !== 1'b1 || trim !== MID)
          fail($sformatf("cal_en low, mode %b, heavy_load moved at edge %0d: hl %b done %b trim %b",
                         heavy, e_set, hl, done, trim));
        @(posedge clk);
        #(0.6 * T);
        disable_now();

        heavy = ~heavy;
        enable(1'b0);
        wait_edges(done_edge(heavy, 1'b0) + 2);
        cases++;
        if (hl !== heavy || done !== 1'b1)
          fail($sformatf("cal_en low, mode %b, the enable after the change: hl %b done %b", heavy,
                         hl, done));
        @(posedge clk);
        #(0.6 * T);
        disable_now();
      end
    end
    heavy = 1'b0;
    heavy_load = 1'b0;

    $display("cases = %0d", cases);
    $display("residual_max_lsb = %.4f", res_max);
    $display("failures = %0d", failures);
    $finish;
  end

  // a hung search is a broken bench, not a count
  initial begin
    #(1.0e9);
    $fatal(1, "jindamp_cal_tb: time limit reached");
  end

endmodule
