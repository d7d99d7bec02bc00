`timescale 1ns/1ps

// Controller bench: whole calibrations on a behavioural comparator against the model's samples,
// with rising test and reset in a search and in the sums, and the repair of defective cells
module controller_bench;

  localparam int SAMPLES = 15;
  localparam int FIRST_REPAIR = 5;
  localparam int CELLS = 20;
  localparam int CURRENTS = 30;
  localparam int CODES = 1024;
  localparam int MAX_MESSAGES = 40;
  localparam int FRAME_BITS = CELLS * 9 + 6;
  localparam int SUMS_CELL = CELLS;

  // Designed timing in ns, with inputs changing 200 ns after a rising clock edge
  localparam realtime RELEASE_TO_FIRST_COMPARISON = 69300.0;
  localparam realtime TEST_TO_FIRST_COMPARISON = 69300.0;
  localparam realtime CALIBRATION = 860000.0;
  localparam realtime SDO_DELAY = 4000.0;

  string cases;
  int checks = 0;
  int failures = 0;
  int messages = 0;
  int calibrations = 0;
  int code_seed = 20261219;

  // clock, posedges at 500 ns past each microsecond
  logic clk = 1'b0;
  always #500 clk = ~clk;

  logic        rst_n;
  logic [9:0]  code;
  logic        test;
  logic        sclk;
  logic        cmp;
  logic        pd;
  logic        swap;
  logic        eq;
  logic        cmp_clk;
  logic [16:1] u_o;
  logic [16:1] u_a;
  logic [5:0]  l_o;
  logic [5:2]  l_a;
  logic [5:0]  l_b;
  logic        dm_b;
  logic [6:0]  c_o;
  logic [6:0]  c_a;
  logic [6:0]  c_b;
  logic        sdo;
  logic        busy;

  scitrim_controller dut (
    .clk, .rst_n, .code, .test, .sclk, .cmp,
    .pd, .swap, .eq, .cmp_clk, .u_o, .u_a, .l_o, .l_a, .l_b, .dm_b, .c_o, .c_a, .c_b, .sdo, .busy
  );

  logic [69:0] lines;

  line_pack pack (.u_o, .u_a, .l_o, .l_a, .l_b, .dm_b, .c_o, .c_a, .c_b, .lines);

  // model vectors
  real         current [0:SAMPLES*CURRENTS-1];
  real         gain [0:SAMPLES-1];
  real         offset [0:SAMPLES-1];
  int          expected_w [0:SAMPLES*CELLS-1];
  int          expected_d1 [0:SAMPLES*CELLS-1];
  int          expected_d2 [0:SAMPLES*CELLS-1];
  int          expected_word [0:SAMPLES*CELLS-1];
  int          expected_replaced [0:SAMPLES-1];
  int          expected_fail [0:SAMPLES-1];
  logic [6:0]  expected_correction [0:SAMPLES*CODES-1];
  logic [69:0] expected_lines [0:SAMPLES*CODES-1];

  task automatic check(input logic condition, input string message);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      if (messages < MAX_MESSAGES) $display("FAIL at %0.1f us: %s", $realtime / 1000.0, message);
      messages++;
    end
  endtask

  task automatic read_cases();
    int fd;
    int count;
    int r;
    int value;
    real number;
    real second;
    logic [6:0] correction;
    logic [69:0] packed_value;
    fd = $fopen({cases, "rtl_controller.txt"}, "r");
    if (fd == 0) $fatal(1, "no rtl_controller.txt");
    r = $fscanf(fd, "%d", count);
    if (r != 1 || count != SAMPLES) $fatal(1, "rtl_controller.txt holds %0d samples, not %0d", count,
                                           SAMPLES);
    for (int s = 0; s < SAMPLES; s++) begin
      for (int i = 0; i < CURRENTS; i++) begin
        r = $fscanf(fd, "%f", number);
        if (r != 1) $fatal(1, "unreadable current %0d of sample %0d", i, s);
        current[s*CURRENTS + i] = number;
      end
      r = $fscanf(fd, "%f %f", number, second);
      if (r != 2) $fatal(1, "unreadable gain of sample %0d", s);
      gain[s] = number;
      offset[s] = second;
      for (int row = 0; row < 4; row++)
        for (int i = 0; i < CELLS; i++) begin
          r = $fscanf(fd, "%d", value);
          if (r != 1) $fatal(1, "unreadable word row %0d of sample %0d", row, s);
          case (row)
            0: expected_w[s*CELLS + i] = value;
            1: expected_d1[s*CELLS + i] = value;
            2: expected_d2[s*CELLS + i] = value;
            default: expected_word[s*CELLS + i] = value;
          endcase
        end
      r = $fscanf(fd, "%d %d", expected_replaced[s], expected_fail[s]);
      if (r != 2) $fatal(1, "unreadable status of sample %0d", s);
      for (int c = 0; c < CODES; c++) begin
        r = $fscanf(fd, "%h %h", correction, packed_value);
        if (r != 2) $fatal(1, "unreadable code %0d of sample %0d", c, s);
        expected_correction[s*CODES + c] = correction;
        expected_lines[s*CODES + c] = packed_value;
      end
    end
    r = $fscanf(fd, "%d", value);
    if (r == 1) $fatal(1, "rtl_controller.txt holds more than %0d samples", SAMPLES);
    $fclose(fd);
  endtask

  // Behavioural comparator on the cells that the lines put on each bus. Its sums run in the
  // model's order, so both reach the same decision on the same doubles.
  int sample = 0;

  function automatic logic decide();
    real bus_a;
    real bus_b;
    real diode;
    real hz;
    int  base;
    base = sample * CURRENTS;
    bus_a = 0.0;
    bus_b = 0.0;
    for (int n = 1; n <= 16; n++) if (u_a[n]) bus_a = bus_a + current[base + n - 1];
    for (int k = 2; k <= 5; k++) if (l_a[k]) bus_a = bus_a + current[base + 16 + k];
    for (int k = 0; k <= 5; k++) if (l_b[k]) bus_b = bus_b + current[base + 16 + k];
    if (dm_b) bus_b = bus_b + current[base + 22];
    for (int k = 0; k < 7; k++) begin
      if (c_a[k]) bus_a = bus_a + current[base + 23 + k];
      if (c_b[k]) bus_b = bus_b + current[base + 23 + k];
    end
    diode = swap ? bus_b : bus_a;
    hz    = swap ? bus_a : bus_b;
    return gain[sample] * diode - hz + offset[sample] > 0.0;
  endfunction

  realtime comparison_time [0:8191];
  int      comparisons = 0;

  always @(posedge cmp_clk) begin
    logic decision;
    decision = decide();
    if (comparisons < 8192) comparison_time[comparisons] = $realtime;
    comparisons++;
    check(eq === 1'b0 && pd === 1'b0 && busy === 1'b1, "comparison outside a search");

    // invalid until the latch has decided
    cmp = 1'bx;
    cmp <= #100 decision;
  end

  // each finished search against the model
  int searches = 0;

  always @(negedge clk) if (rst_n === 1'b1 && dut.done === 1'b1) begin
    int index;
    index = sample * CELLS + int'(dut.search_cell);
    check(dut.search_cell == searches % CELLS,
          $sformatf("search %0d is of cell %0d", searches, dut.search_cell));
    check(dut.w == expected_w[index] && dut.d1 == expected_d1[index] && dut.d2 == expected_d2[index],
          $sformatf("sample %0d cell %0d: w %0d d1 %0d d2 %0d, model %0d %0d %0d", sample,
                    dut.search_cell, dut.w, dut.d1, dut.d2, expected_w[index], expected_d1[index],
                    expected_d2[index]));
    searches++;
  end

  // outputs known, one line per cell, the code ignored while busy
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

  always @(negedge clk) if (rst_n === 1'b1) begin
    check((^{pd, swap, eq, cmp_clk, lines, sdo, busy}) !== 1'bx, "unknown output");
    check(two_lines_high() === 1'b0, "two lines of one cell high");
    if (busy === 1'b1) begin
      check({u_o, l_o, c_o} === '0, "a normal-mode line high while busy");
      check(sdo === 1'b0, "sdo high while busy");
      if (dut.search_cell == SUMS_CELL)
        check({u_a, l_a, l_b, dm_b, c_a, c_b} === '0 && pd === 1'b1, "a cell off the dump in the sums");
    end else begin
      check({u_a, l_a, l_b, dm_b, c_a, c_b} === '0, "a calibration line high while idle");
      check(pd === 1'b1, "sense path awake while idle");
    end
  end

  // busy edges
  realtime busy_rise;
  realtime busy_fall;
  always @(posedge busy) busy_rise = $realtime;
  always @(negedge busy) busy_fall = $realtime;

  // steps, each starting 200 ns after a rising clock edge

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #200;
  endtask

  // every wait is bounded by a count of cycles, so a stuck sequencer fails instead of hanging
  localparam int PATIENCE = 2000;

  task automatic wait_for_cell(input int index, input int extra);
    int count;
    count = 0;
    while (!(busy === 1'b1 && dut.search_cell == index) && count < PATIENCE) begin
      cycles(1);
      count++;
    end
    check(count < PATIENCE, $sformatf("cell %0d never searched", index));
    cycles(extra);
  endtask

  // a new random code every cycle until busy falls; returns the code taken as it fell
  task automatic codes_while_busy(output logic [9:0] held);
    int count;
    count = 0;
    while (busy === 1'b1 && count < PATIENCE) begin
      code = $random(code_seed);
      // in the sums, codes that take the last prefix sum written
      if (dut.search_cell == SUMS_CELL) code[9:6] = 4'd15;
      held = code;
      count++;
      cycles(1);
    end
  endtask

  // search words, status, L-bit words, and the prefix sums of the model's words of the serving cells
  task automatic check_words(input string name);
    int index;
    int running_sum;
    int height;
    int skipped;
    running_sum = 0;
    height = 0;
    skipped = (expected_replaced[sample] == 0) ? 16 : expected_replaced[sample];
    check(dut.replaced == expected_replaced[sample] && dut.fail == expected_fail[sample],
          $sformatf("%s: replaced %0d fail %0d, model %0d %0d", name, dut.replaced, dut.fail,
                    expected_replaced[sample], expected_fail[sample]));
    for (int i = 0; i < CELLS; i++) begin
      index = sample * CELLS + i;
      check($signed(dut.search_words[9*i +: 9]) == expected_w[index],
            $sformatf("%s: stored search word %0d is %0d, model %0d", name, i,
                      $signed(dut.search_words[9*i +: 9]), expected_w[index]));
      if (i < 4) begin
        check($signed(dut.l_words[16*i +: 16]) == expected_word[index],
              $sformatf("%s: word %0d is %0d, model %0d", name, i,
                        $signed(dut.l_words[16*i +: 16]), expected_word[index]));
      end else if (i - 3 != skipped) begin
        running_sum += expected_word[index];
        check($signed(dut.prefix[16*height +: 16]) == running_sum,
              $sformatf("%s: prefix sum of %0d serving words is %0d, model %0d", name, height + 1,
                        $signed(dut.prefix[16*height +: 16]), running_sum));
        height++;
      end
    end
  endtask

  // a few cycles into the sums of the running calibration
  task automatic wait_for_sums(input int extra);
    wait_for_cell(SUMS_CELL, extra);
    check(busy === 1'b1 && dut.sums.running === 1'b1, "not in the sums");
  endtask

  task automatic check_code(input logic [9:0] value, input string name);
    int index;
    index = sample * CODES + int'(value);
    check(c_o === expected_correction[index] && lines === expected_lines[index],
          $sformatf("%s, code %0d: correction %0d lines %h, model %0d %h", name, value, c_o, lines,
                    expected_correction[index], expected_lines[index]));
  endtask

  task automatic sweep_codes(input string name);
    for (int value = 0; value < CODES; value++) begin
      code = value[9:0];
      cycles(1);
      check_code(code, name);
    end
  endtask

  // a finished calibration: searches, length, words and the code it takes at the end
  task automatic finish_calibration(input string name, input int searches_before,
                                    input int earlier, input realtime first_expected,
                                    input realtime started, input logic whole);
    logic [9:0] held;
    realtime    first;
    for (int count = 0; comparisons == earlier && count < PATIENCE; count++) cycles(1);
    check(comparisons > earlier, $sformatf("%s: no comparison", name));
    first = comparison_time[earlier];
    check(first - started == first_expected,
          $sformatf("%s: first comparison %0.1f us after the start, designed %0.1f", name,
                    (first - started) / 1000.0, first_expected / 1000.0));
    codes_while_busy(held);
    check(searches - searches_before == CELLS,
          $sformatf("%s: %0d searches", name, searches - searches_before));
    if (whole)
      check(busy_fall - busy_rise == CALIBRATION,
            $sformatf("%s: busy for %0.1f us, designed %0.1f", name,
                      (busy_fall - busy_rise) / 1000.0, CALIBRATION / 1000.0));
    check_code(held, {name, ", code held at the end"});
    check_words(name);
    calibrations++;
  endtask

  // bit i of the frame: the search words MSB first, then the replaced index MSB first and fail
  function automatic logic frame_bit(input int i);
    logic [8:0] word;
    logic [5:0] status;
    int         position;
    position = i % FRAME_BITS;
    if (position < CELLS * 9) begin
      word = expected_w[sample * CELLS + position / 9][8:0];
      return word[8 - position % 9];
    end
    status = {expected_replaced[sample][4:0], expected_fail[sample][0]};
    return status[5 - (position - CELLS * 9)];
  endfunction

  // shift every bit out and once round again into the first word
  task automatic read_port(input string name);
    for (int i = 0; i < FRAME_BITS + 9; i++) begin
      check(sdo === frame_bit(i),
            $sformatf("%s: serial bit %0d is %b, model %b", name, i, sdo, frame_bit(i)));
      sclk = 1'b1;
      cycles(3);
      sclk = 1'b0;
      if (i < FRAME_BITS + 8) begin
        // the next bit from SDO_DELAY after the rise until the next rise
        cycles(1);
        check(sdo === frame_bit(i + 1), $sformatf("%s: bit %0d late", name, i + 1));
        cycles(2);
      end else begin
        cycles(3);
      end
    end
  endtask

  // A rising test while calibration sample first runs, at cell index (the sums at SUMS_CELL),
  // extra cycles in: the calibration starts again on the currents of sample next.
  task automatic restart_by_test(input string name, input int first, input int next, input int index,
                                 input int extra);
    realtime started;
    int      earlier;
    sample = first;
    test = 1'b1;
    cycles(4);
    test = 1'b0;
    wait_for_cell(index, extra);
    check(busy === 1'b1 && (index != SUMS_CELL || dut.sums.running === 1'b1),
          $sformatf("%s: no calibration to interrupt", name));
    sample = next;
    test = 1'b1;
    started = $realtime;
    searches = 0;
    cycles(4);
    check(busy === 1'b1 && dut.search_cell == 0 && dut.sums.running === 1'b0 && l_a[2] === 1'b1 &&
          eq === 1'b1, $sformatf("%s: a rising test did not park the first cell again", name));
    earlier = comparisons;
    finish_calibration(name, 0, earlier, TEST_TO_FIRST_COMPARISON, started, 1'b0);
    check(busy_fall - started > CALIBRATION - 1000.0 && busy_fall - started < CALIBRATION + 4000.0,
          $sformatf("%s: calibration ended %0.1f us after the rise", name,
                    (busy_fall - started) / 1000.0));
    sweep_codes(name);
    test = 1'b0;
    cycles(4);
  endtask

  initial begin
    logic [9:0] held;
    realtime    started;
    int         earlier;
    int         searches_before;

    if (!$value$plusargs("cases=%s", cases)) cases = "tests/cases/";
    read_cases();

    // power-up calibration, with the code moving all the time
    rst_n = 1'b0;
    test = 1'b0;
    sclk = 1'b0;
    code = '0;
    cmp = 1'bx;
    sample = 0;
    cycles(3);
    rst_n = 1'b1;
    started = $realtime;
    searches_before = searches;
    earlier = comparisons;
    finish_calibration("power-up", searches_before, earlier,
                       RELEASE_TO_FIRST_COMPARISON, started, 1'b1);
    sweep_codes("power-up");

    // rising test, sclk ignored while busy, then the serial port
    sample = 1;
    code = 10'd300;
    test = 1'b1;
    started = $realtime;
    searches_before = searches;
    earlier = comparisons;
    cycles(200);
    repeat (5) begin
      sclk = 1'b1;
      cycles(3);
      sclk = 1'b0;
      cycles(3);
    end
    finish_calibration("test", searches_before, earlier,
                       TEST_TO_FIRST_COMPARISON, started, 1'b1);
    cycles(2);
    read_port("test");
    sweep_codes("test");
    test = 1'b0;
    cycles(4);
    check(sdo === 1'b0, "sdo high with test low");

    // rising test during a calibration: the new currents stand from the new rise, so every word
    // shows whether its cell was searched again
    restart_by_test("restarted", 2, 3, 9, 20);

    // reset during a calibration clears the words, and the calibration runs again
    sample = 4;
    test = 1'b1;
    cycles(4);
    test = 1'b0;
    wait_for_cell(5, 11);
    rst_n = 1'b0;
    #1;
    check(busy === 1'b0 && pd === 1'b1 && eq === 1'b1 && swap === 1'b0 && cmp_clk === 1'b0 &&
          lines === '0 && sdo === 1'b0, "outputs in reset");
    check(dut.search_words === '0 && dut.l_words === '0 && dut.prefix === '0,
          "words not cleared by reset");
    cycles(3);
    rst_n = 1'b1;
    started = $realtime;
    searches = 0;
    searches_before = 0;
    earlier = comparisons;
    finish_calibration("after reset", searches_before, earlier,
                       RELEASE_TO_FIRST_COMPARISON, started, 1'b1);
    sweep_codes("after reset");

    // rising test in the sums: the sums stop and the calibration runs again on new currents
    restart_by_test("restarted in the sums", 0, 2, SUMS_CELL, 20);

    // reset in the sums clears the words, and the calibration runs again
    sample = 1;
    test = 1'b1;
    cycles(4);
    test = 1'b0;
    wait_for_sums(37);
    rst_n = 1'b0;
    #1;
    check(busy === 1'b0 && pd === 1'b1 && lines === '0 && sdo === 1'b0, "outputs in reset in the sums");
    check(dut.search_words === '0 && dut.l_words === '0 && dut.prefix === '0,
          "words not cleared by a reset in the sums");
    cycles(3);
    rst_n = 1'b1;
    started = $realtime;
    searches = 0;
    searches_before = 0;
    earlier = comparisons;
    finish_calibration("after reset in the sums", searches_before, earlier,
                       RELEASE_TO_FIRST_COMPARISON, started, 1'b1);
    sweep_codes("after reset in the sums");

    // repair: each defect sample from a rising test, its codes over the serving cells and its frame
    for (int s = FIRST_REPAIR; s < SAMPLES; s++) begin
      string name;
      name = $sformatf("repair sample %0d", s);
      sample = s;
      test = 1'b1;
      started = $realtime;
      searches_before = searches;
      earlier = comparisons;
      finish_calibration(name, searches_before, earlier, TEST_TO_FIRST_COMPARISON, started, 1'b1);
      cycles(2);
      read_port(name);
      sweep_codes(name);
      test = 1'b0;
      cycles(4);
    end

    $display("calibrations = %0d", calibrations);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
