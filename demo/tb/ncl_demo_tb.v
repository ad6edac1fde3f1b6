// Counted four-phase handshakes through ncl_demo with random gate, source and sink delays.
`timescale 1ns / 1ps
module ncl_demo_tb;
  // Every handshake takes four environment waits and two transitions of each of the nine gates,
  // so the run ends within HANDSHAKE_MAX_NS per handshake even if nothing overlaps. GATE_MAX_NS
  // covers the largest random delay of random_sdf.py on top of the slowest specify delay.
  localparam integer SHORT_WAIT_PS = 400;
  localparam integer LONG_WAIT_MIN_PS = 2000;
  localparam integer LONG_WAIT_MAX_PS = 8000;
  localparam real GATE_MAX_NS = 1.0;
  localparam real HANDSHAKE_MAX_NS = 4 * LONG_WAIT_MAX_PS * 1.0e-3 + 18 * GATE_MAX_NS;
  localparam real STARTUP_NS = 30.0;
  localparam integer ERRORS_SHOWN = 20;

  reg req_in, ack_in;
  wire ack_out, req_out;

  integer seed, count;
  integer source_seed, sink_seed;
  reg [8*512-1:0] sdf_file;
  reg started;

  integer requests;  // req_in rises
  integer accepted;  // ack_out rises
  integer delivered; // req_out rises
  integer taken;     // ack_in rises
  integer done;      // completed sink handshakes
  integer sent;      // completed source handshakes
  integer errors;
  integer fill;      // most tokens held between ack_out and ack_in
  integer empties;   // times the sink took the last token held
  real finish_ns;    // last completed sink handshake

  ncl_demo dut (.req_in(req_in), .ack_out(ack_out), .req_out(req_out), .ack_in(ack_in));

  // ENVIRONMENT DELAY
  // Mostly short, with one long wait in eight, so the pipeline fills while the sink waits and
  // drains while the source waits.
  task automatic pause(inout integer stream);
    integer picoseconds;
    begin
      if ($dist_uniform(stream, 0, 7) == 0)
        picoseconds = $dist_uniform(stream, LONG_WAIT_MIN_PS, LONG_WAIT_MAX_PS);
      else
        picoseconds = $dist_uniform(stream, 0, SHORT_WAIT_PS);
      #(picoseconds * 1.0e-3);
    end
  endtask

  task report(input [8*64-1:0] message);
    begin
      errors = errors + 1;
      if (errors <= ERRORS_SHOWN)
        $display("error seed=%0d at=%0.3f %0s", seed, $realtime, message);
    end
  endtask

  // SET-UP
  initial begin
    if (!$value$plusargs("seed=%d", seed)) begin
      $display("error seed=-1 at=0.000 no +seed");
      $finish(0);
    end
    if (!$value$plusargs("count=%d", count))
      count = 200;
    if ($value$plusargs("sdf=%s", sdf_file))
      $sdf_annotate(sdf_file, dut);

    source_seed = seed;
    sink_seed = ~seed;
    started = 0;
    requests = 0;
    accepted = 0;
    delivered = 0;
    taken = 0;
    done = 0;
    sent = 0;
    errors = 0;
    fill = 0;
    empties = 0;
    finish_ns = 0.0;
  end

  // START-UP
  // The C-elements have no reset and the hold UDP powers up at x. Forcing the enables n2, n3 and
  // n4 low, with the sink's acknowledge high and the request low, lets every stage fall to 0 on
  // its own inputs, and the pipeline is then released empty.
  initial begin
    req_in = 0;
    ack_in = 1;
    force dut.n2 = 1'b0;
    force dut.n3 = 1'b0;
    force dut.n4 = 1'b0;
    #(STARTUP_NS / 3);
    release dut.n2;
    release dut.n3;
    release dut.n4;
    #(STARTUP_NS / 3);
    ack_in = 0;
    #(STARTUP_NS / 3);

    if ({ack_out, dut.c2, dut.c3, req_out} === 4'b0000 && {dut.n2, dut.n3, dut.n4} === 3'b111) begin
      $display("startup seed=%0d ok", seed);
      started = 1;
    end else
      $display("startup seed=%0d fail stages=%b%b%b%b", seed, ack_out, dut.c2, dut.c3, req_out);
  end

  // SOURCE
  initial begin
    wait (started);
    repeat (count) begin
      pause(source_seed);
      req_in = 1;
      requests = requests + 1;
      wait (ack_out === 1'b1);
      pause(source_seed);
      req_in = 0;
      wait (ack_out === 1'b0);
      sent = sent + 1;
    end
  end

  // SINK
  initial begin
    wait (started);
    forever begin
      wait (req_out === 1'b1);
      pause(sink_seed);
      ack_in = 1;
      wait (req_out === 1'b0);
      pause(sink_seed);
      ack_in = 0;
      done = done + 1;
      finish_ns = $realtime;
    end
  end

  // PROTOCOL CHECKS
  always @(posedge ack_out)
    if (started) begin
      accepted = accepted + 1;
      if (req_in !== 1'b1)
        report("ack_out rose with req_in low");
      if (accepted - taken > fill)
        fill = accepted - taken;
    end

  always @(negedge ack_out)
    if (started && req_in !== 1'b0)
      report("ack_out fell with req_in high");

  always @(posedge req_out)
    if (started) begin
      delivered = delivered + 1;
      if (ack_in !== 1'b0)
        report("req_out rose before ack_in fell");
      if (delivered > requests)
        report("sink ahead of source");
    end

  always @(negedge req_out)
    if (started && ack_in !== 1'b1)
      report("req_out fell before ack_in rose");

  always @(posedge ack_in)
    if (started) begin
      taken = taken + 1;
      if (taken == accepted)
        empties = empties + 1;
    end

  always @(req_in, ack_out, req_out, ack_in)
    if (started && ^{req_in, ack_out, req_out, ack_in} === 1'bx)
      report("x on a port");

  // END OF RUN
  initial begin
    #(STARTUP_NS + count * HANDSHAKE_MAX_NS);
    $display("result seed=%0d done=%0d count=%0d sent=%0d errors=%0d fill=%0d empties=%0d finish_ns=%0.3f end_ns=%0.3f",
             seed, done, count, sent, errors, fill, empties, finish_ns, $realtime);
    $finish(0);
  end
endmodule
