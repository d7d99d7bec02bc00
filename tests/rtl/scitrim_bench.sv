`timescale 1ns/1ps

// Controller bench: search engine, sums unit and select lines against the model's vectors
module scitrim_bench;

  localparam int MAX_SETS = 256;
  localparam int MAX_MESSAGES = 40;

  string cases;
  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  int messages = 0;

  // clock, posedges at 500 ns past each microsecond
  logic clk = 1'b0;
  always #500 clk = ~clk;

  // engine
  logic              rst_n;
  logic              start;
  logic              wake;
  logic              keep_awake;
  logic              cmp;
  logic              pd;
  logic              swap;
  logic              eq;
  logic              cmp_clk;
  logic [6:0]        cdac_a;
  logic [6:0]        cdac_b;
  logic signed [8:0] d1;
  logic signed [8:0] d2;
  logic signed [8:0] w;
  logic              at_limit;
  logic              done;
  logic              busy;

  scitrim_search engine (
    .clk, .rst_n, .start, .stop(1'b0), .wake, .keep_awake, .cmp,
    .pd, .swap, .eq, .cmp_clk, .cdac_a, .cdac_b, .d1, .d2, .w, .at_limit, .done, .busy
  );

  // sums unit, reading the search words in w_in and their limit flags in limit_in
  logic [20*9-1:0]   w_in;
  logic [19:0]       limit_in;
  logic              sums_start;
  logic [4:0]        word_index;
  logic [4:0]        replaced_out;
  logic              fail_out;
  logic [4*16-1:0]   l_words_out;
  logic [15*16-1:0]  prefix_out;
  logic              sums_done;

  scitrim_sums sums (
    .clk, .rst_n, .start(sums_start), .stop(1'b0), .word(w_in[9*word_index +: 9]),
    .limit(limit_in[word_index]), .word_index, .replaced(replaced_out), .fail(fail_out),
    .l_words(l_words_out), .prefix(prefix_out), .done(sums_done)
  );

  // select lines, C-DAC from the engine while a search runs
  logic [9:0]       code;
  logic [4*16-1:0]  l_words_in;
  logic [15*16-1:0] prefix_in;
  logic [4:0]       replaced_in;
  logic             cal;
  logic [4:0]       search_cell;
  logic             use_engine;
  logic [6:0]       set_a;
  logic [6:0]       set_b;
  logic [6:0]       correction;
  logic [16:1]      u_o;
  logic [16:1]      u_a;
  logic [5:0]       l_o;
  logic [5:2]       l_a;
  logic [5:0]       l_b;
  logic             dm_b;
  logic [6:0]       c_o;
  logic [6:0]       c_a;
  logic [6:0]       c_b;

  scitrim_lines lines (
    .clk, .rst_n, .code, .prefix(prefix_in), .l_words(l_words_in), .replaced(replaced_in), .cal,
    .search_cell,
    .cdac_a(use_engine ? cdac_a : set_a), .cdac_b(use_engine ? cdac_b : set_b),
    .correction, .u_o, .u_a, .l_o, .l_a, .l_b, .dm_b, .c_o, .c_a, .c_b
  );

  logic [15:0] stored [0:20*MAX_SETS-1];

  task automatic check(input logic condition, input string message);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      if (messages < MAX_MESSAGES) $display("FAIL at %0t ns: %s", $time, message);
      messages++;
    end
  endtask

  function automatic logic [69:0] packed_lines();
    logic [69:0] value;
    int i;
    value = '0;
    i = 69;
    for (int n = 1; n <= 16; n++) begin
      value[i] = u_o[n]; value[i-1] = u_a[n]; i -= 2;
    end
    for (int k = 0; k < 2; k++) begin
      value[i] = l_o[k]; value[i-1] = l_b[k]; i -= 2;
    end
    for (int k = 2; k < 6; k++) begin
      value[i] = l_o[k]; value[i-1] = l_a[k]; value[i-2] = l_b[k]; i -= 3;
    end
    value[i] = dm_b; i -= 1;
    for (int k = 0; k < 7; k++) begin
      value[i] = c_o[k]; value[i-1] = c_a[k]; value[i-2] = c_b[k]; i -= 3;
    end
    return value;
  endfunction

  function automatic logic two_lines_high();
    logic found;
    found = 1'b0;
    for (int n = 1; n <= 16; n++) found |= u_o[n] & u_a[n];
    for (int k = 0; k < 2; k++) found |= l_o[k] & l_b[k];
    for (int k = 2; k < 6; k++)
      found |= (l_o[k] & l_a[k]) | (l_o[k] & l_b[k]) | (l_a[k] & l_b[k]);
    for (int k = 0; k < 7; k++)
      found |= (c_o[k] & c_a[k]) | (c_o[k] & c_b[k]) | (c_a[k] & c_b[k]);
    return found;
  endfunction

  function automatic int unknown_count();
    int count;
    count = 0;
    if ((^{pd, swap, eq, cmp_clk, cdac_a, cdac_b, d1, d2, w, at_limit, done, busy}) === 1'bx) count++;
    if ((^{correction, u_o, u_a, l_o, l_a, l_b, dm_b, c_o, c_a, c_b}) === 1'bx) count++;
    if ((^{l_words_out, prefix_out, replaced_out, fail_out, sums_done}) === 1'bx) count++;
    return count;
  endfunction

  // the cell left out of the thermometer, u16 with none replaced
  function automatic int skipped(input int replaced);
    return replaced == 0 ? 16 : replaced;
  endfunction

  // L-bit words and the prefix sums of the serving cells' words from one set of stored words
  task automatic load_set(input int set_index, input int replaced);
    logic [15:0] running;
    int          height;
    running = '0;
    height = 0;
    for (int i = 0; i < 4; i++) l_words_in[16*i +: 16] = stored[20*set_index + i];
    for (int n = 1; n <= 16; n++)
      if (n != skipped(replaced)) begin
        running = running + stored[20*set_index + 3 + n];
        prefix_in[16*height +: 16] = running;
        height++;
      end
    replaced_in = 5'(replaced);
  endtask

  // runs the sums unit on w_in and limit_in and compares its status and words with the model's
  logic [15:0] expected [0:19];
  int          expected_replaced;
  int          expected_fail;

  task automatic check_sums(input string name);
    int cycles;
    int running;
    int height;
    @(posedge clk);
    #1;
    sums_start = 1'b1;
    @(posedge clk);
    #1;
    sums_start = 1'b0;
    cycles = 0;
    while (sums_done !== 1'b1 && cycles < 100) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    check(sums_done === 1'b1 && cycles == 76, $sformatf("%s: sums done after %0d cycles", name, cycles));
    check(replaced_out == expected_replaced && fail_out == expected_fail,
          $sformatf("%s: replaced %0d fail %0d, model %0d %0d", name, replaced_out, fail_out,
                    expected_replaced, expected_fail));
    running = 0;
    height = 0;
    for (int i = 0; i < 4; i++)
      check(l_words_out[16*i +: 16] === expected[i],
            $sformatf("%s, word %0d is %0d, model %0d", name, i,
                      $signed(l_words_out[16*i +: 16]), $signed(expected[i])));
    for (int n = 1; n <= 16; n++)
      if (n != skipped(expected_replaced)) begin
        running += $signed(expected[3 + n]);
        check($signed(prefix_out[16*height +: 16]) == running,
              $sformatf("%s, prefix sum of %0d serving words is %0d, model %0d", name, height + 1,
                        $signed(prefix_out[16*height +: 16]), running));
        height++;
      end
  endtask

  // Behavioural comparator on the bus currents. Its sums run in the model's
  // order, so both reach the same decision on the same doubles.
  real i_a;
  real i_b;
  real gain;
  real offset;
  real cdac_current [0:6];

  function automatic logic decide();
    real bus_a;
    real bus_b;
    real diode;
    real hz;
    bus_a = i_a;
    bus_b = i_b;
    for (int k = 0; k < 7; k++) begin
      if (c_a[k]) bus_a = bus_a + cdac_current[k];
      if (c_b[k]) bus_b = bus_b + cdac_current[k];
    end
    diode = swap ? bus_b : bus_a;
    hz    = swap ? bus_a : bus_b;
    return gain * diode - hz + offset > 0.0;
  endfunction

  // expected comparisons of the running case
  int          comparisons;
  logic        expected_swap [0:15];
  logic [6:0]  expected_a [0:15];
  logic [6:0]  expected_b [0:15];
  logic        expected_cmp [0:15];
  realtime     first_comparison;
  realtime     eq_fall;
  realtime     cmp_rise;
  logic [14:0] trial_at_fall;
  logic        searching = 1'b0;

  always @(posedge cmp_clk) begin
    logic decision;
    int   j;
    j = comparisons;
    decision = decide();
    if (comparisons == 0) first_comparison = $realtime;
    cmp_rise = $realtime;
    check(eq === 1'b0, "eq high at the comparator clock");
    check($realtime - eq_fall == 500.0, "comparator clock not 0.5 us after eq fell");
    check(trial_at_fall === {swap, cdac_a, cdac_b}, "trial moved while hz integrated");
    if (searching && j < 16) begin
      check(swap === expected_swap[j], $sformatf("comparison %0d swap", j));
      check(cdac_a === expected_a[j], $sformatf("comparison %0d cdac_a %h, model %h", j, cdac_a,
                                                expected_a[j]));
      check(cdac_b === expected_b[j], $sformatf("comparison %0d cdac_b %h, model %h", j, cdac_b,
                                                expected_b[j]));
      check(decision === expected_cmp[j], $sformatf("comparison %0d decision", j));
    end else begin
      check(1'b0, "comparison outside a search case");
    end
    comparisons++;

    // invalid until the latch has decided
    cmp = 1'bx;
    cmp <= #100 decision;
  end

  // timing of eq and cmp_clk
  always @(negedge eq) if (rst_n === 1'b1) begin
    eq_fall = $realtime;
    trial_at_fall = {swap, cdac_a, cdac_b};
    check(clk === 1'b1 && $realtime - 1000.0 * $floor($realtime / 1000.0) == 500.0,
          "eq fell away from a rising clock edge");
  end

  always @(posedge eq) if (rst_n === 1'b1 && searching)
    check($realtime - eq_fall == 1000.0, "eq low for other than one cycle");

  always @(negedge cmp_clk) if (rst_n === 1'b1)
    check($realtime - cmp_rise == 1000.0, "comparator clock high for other than one cycle");

  always @(cdac_a, cdac_b, swap) if (rst_n === 1'b1) begin
    #1;
    check(eq === 1'b1, "trial changed while eq was low");
    check((cdac_a & cdac_b) === 7'd0, "C-DAC bit on both buses");
  end

  // outputs stay known and one line per cell, all through the run
  logic watching = 1'b0;
  always @(negedge clk) if (watching) begin
    check(unknown_count() == 0, "unknown output");
    check(two_lines_high() === 1'b0, "two lines of one cell high");
    if (busy === 1'b1) check(pd === 1'b0, "sense path powered down while busy");
  end

  // cases

  task automatic reset_test();
    rst_n = 1'b0;
    start = 1'b0;
    wake = 1'b0;
    keep_awake = 1'b0;
    cmp = 1'bx;
    code = 'x;
    l_words_in = 'x;
    prefix_in = 'x;
    replaced_in = 'x;
    sums_start = 1'b0;
    cal = 1'b0;
    search_cell = 'x;
    use_engine = 1'b0;
    set_a = 'x;
    set_b = 'x;
    w_in = '0;
    limit_in = '0;
    #2200;
    unknown_outputs += unknown_count();
    check(pd === 1'b1 && eq === 1'b1 && busy === 1'b0 && cmp_clk === 1'b0, "reset state");

    // comparator still unknown, as it is while powered down
    rst_n = 1'b1;
    code = '0;
    l_words_in = '0;
    prefix_in = '0;
    replaced_in = '0;
    repeat (4) begin
      @(posedge clk);
      #1;
      unknown_outputs += unknown_count();
    end
    check(pd === 1'b1 && busy === 1'b0, "idle after reset");
  endtask

  task automatic word_cases();
    int          fd;
    int          count;
    int          value;
    int          r;
    fd = $fopen({cases, "rtl_words.txt"}, "r");
    if (fd == 0) $fatal(1, "no rtl_words.txt");
    r = $fscanf(fd, "%d", count);
    for (int c = 0; c < count; c++) begin
      for (int i = 0; i < 20; i++) begin
        r = $fscanf(fd, "%d", value);
        w_in[9*i +: 9] = value[8:0];
      end
      for (int i = 0; i < 20; i++) begin
        r = $fscanf(fd, "%d", value);
        limit_in[i] = value[0];
      end
      r = $fscanf(fd, "%d %d", expected_replaced, expected_fail);
      for (int i = 0; i < 20; i++) begin
        r = $fscanf(fd, "%d", value);
        check(r == 1, $sformatf("unreadable word case %0d", c));
        expected[i] = value[15:0];
      end
      check_sums($sformatf("word case %0d", c));
    end
    $fclose(fd);
    $display("word cases: %0d", count);
  endtask

  task automatic line_cases();
    int         fd;
    int         count;
    int         sets;
    int         r;
    int         set_index;
    int         cal_value;
    int         replaced_value;
    logic [9:0] code_value;
    logic [4:0] cell_value;
    logic [6:0] a_value;
    logic [6:0] b_value;
    logic [6:0] expected_correction;
    logic [69:0] expected_lines;
    fd = $fopen({cases, "rtl_lines.txt"}, "r");
    if (fd == 0) $fatal(1, "no rtl_lines.txt");
    r = $fscanf(fd, "%d %d", count, sets);
    if (sets > MAX_SETS) $fatal(1, "more word sets than the bench holds");
    $readmemh({cases, "rtl_stored_words.hex"}, stored, 0, 20 * sets - 1);
    for (int c = 0; c < count; c++) begin
      r = $fscanf(fd, "%d %h %d %h %h %h %d %h %h", set_index, code_value, cal_value, cell_value,
                  a_value, b_value, replaced_value, expected_correction, expected_lines);
      check(r == 9, "unreadable line case");
      load_set(set_index, replaced_value);
      code = code_value;
      cal = cal_value[0];
      search_cell = cell_value;
      set_a = a_value;
      set_b = b_value;
      if (cal) begin
        #1;
      end else begin
        @(posedge clk);
        #1;
        check(correction === expected_correction,
              $sformatf("line case %0d, set %0d code %0d replaced %0d: correction %0d, model %0d",
                        c, set_index, code_value, replaced_value, correction, expected_correction));
      end
      check(packed_lines() === expected_lines,
            $sformatf("line case %0d: lines %h, model %h", c, packed_lines(), expected_lines));
      check(two_lines_high() === 1'b0, $sformatf("line case %0d: two lines of one cell", c));
    end
    $fclose(fd);
    cal = 1'b0;
    $display("line cases: %0d", count);
  endtask

  task automatic search_cases();
    int         fd;
    int         count;
    int         r;
    int         set_index;
    int         slot;
    int         wake_value;
    int         keep_value;
    int         expected_d1;
    int         expected_d2;
    int         expected_w;
    int         expected_limit;
    int         status_replaced;
    int         status_fail;
    int         cycles;
    realtime    started;
    logic [8:0] chain [0:19];
    logic       chain_limit [0:19];

    fd = $fopen({cases, "rtl_search.txt"}, "r");
    if (fd == 0) $fatal(1, "no rtl_search.txt");
    r = $fscanf(fd, "%d", count);
    for (int c = 0; c < count; c++) begin
      r = $fscanf(fd, "%d %d %d %d %f %f %f %f", set_index, slot, wake_value, keep_value,
                  i_a, i_b, gain, offset);
      for (int k = 0; k < 7; k++) r = $fscanf(fd, "%f", cdac_current[k]);
      r = $fscanf(fd, "%d %d %d %d %d %d", expected_d1, expected_d2, expected_w, expected_limit,
                  status_replaced, status_fail);
      for (int j = 0; j < 16; j++)
        r = $fscanf(fd, "%d %h %h %d", expected_swap[j], expected_a[j], expected_b[j],
                    expected_cmp[j]);
      check(r == 4, $sformatf("unreadable search case %0d", c));

      // start, with the cell's lines on the buses
      @(posedge clk);
      #1;
      cal = 1'b1;
      search_cell = slot[4:0];
      use_engine = 1'b1;
      comparisons = 0;
      searching = 1'b1;
      start = 1'b1;
      wake = wake_value[0];
      keep_awake = keep_value[0];
      @(posedge clk);
      started = $realtime;
      #1;
      start = 1'b0;
      check(busy === 1'b1 && pd === 1'b0, "start did not wake the sense path");

      cycles = 0;
      while (done !== 1'b1 && cycles < 200) begin
        @(posedge clk);
        #1;
        cycles++;
      end
      searching = 1'b0;

      check(done === 1'b1, $sformatf("search case %0d never finished", c));
      check(comparisons == 16, $sformatf("search case %0d took %0d comparisons", c, comparisons));
      check(first_comparison - started == (wake_value ? 65500.0 : 2500.0),
            $sformatf("search case %0d: first comparison %0t ns after start", c,
                      first_comparison - started));
      check(d1 == expected_d1 && d2 == expected_d2 && w == expected_w,
            $sformatf("search case %0d: d1 %0d d2 %0d w %0d, model %0d %0d %0d (half, half, unit)",
                      c, d1, d2, w, expected_d1, expected_d2, expected_w));
      check(at_limit == expected_limit[0],
            $sformatf("search case %0d: at_limit %0d, model %0d", c, at_limit, expected_limit));
      check(busy === 1'b0 && swap === 1'b0 && eq === 1'b1, "state after a search");
      check(pd === !keep_value[0], "pd after a search");

      // a whole calibration goes on through the sums unit
      if (set_index >= 0) begin
        chain[slot] = w;
        chain_limit[slot] = at_limit;
        if (slot == 19) begin
          for (int i = 0; i < 20; i++) begin
            w_in[9*i +: 9] = chain[i];
            limit_in[i] = chain_limit[i];
            expected[i] = stored[20*set_index + i];
          end
          expected_replaced = status_replaced;
          expected_fail = status_fail;
          check_sums($sformatf("calibration %0d", set_index));
        end
      end
    end
    $fclose(fd);

    // pd follows keep_awake while idle
    keep_awake = 1'b0;
    @(posedge clk);
    #1;
    check(pd === 1'b1, "pd did not rise when keep_awake fell");
    cal = 1'b0;
    use_engine = 1'b0;
    $display("search cases: %0d", count);
  endtask

  initial begin
    if (!$value$plusargs("cases=%s", cases)) cases = "tests/cases/";
    reset_test();
    watching = 1'b1;
    word_cases();
    line_cases();
    search_cases();
    watching = 1'b0;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
