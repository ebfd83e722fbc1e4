// Stimulus of the routed logic for its switching activity: bypass start, lock, then SSC on.
`timescale 1ps/1ps

// The routed netlist names the clock port ref, a keyword of SystemVerilog, so
// this bench and the netlist are compiled as Verilog-2005.
module power_tb;

  localparam REF_PS       = 3200;
  localparam DIV_DELAY_PS = 900;    // div edges after REF's, one a REF cycle as in lock
  localparam LOCK_LIMIT   = 20000;  // REF cycles
  localparam DUMP_CYCLES  = 1024;

  // PORTS
  reg         ref_clock = 1'b0;
  reg         rst_n     = 1'b0;
  reg  [5:0]  paddr     = 6'd0;
  reg  [31:0] pwdata    = 32'd0;
  reg         pwrite    = 1'b0;
  reg         psel      = 1'b0;
  reg         penable   = 1'b0;
  wire [31:0] prdata;
  reg         sign      = 1'b0;
  reg         div       = 1'b0;
  wire [3:0]  band;
  wire [1:0]  range;
  wire [5:0]  icp;
  wire [3:0]  p;
  wire [7:0]  code;
  wire [5:0]  trim;
  wire        cp_en, vhold, hold_hi, hold_lo, fast;
  wire        lock, lol, range_err, search_err;

  dtcpll_logic dut (
    .ref (ref_clock), .rst_n (rst_n), .paddr (paddr), .pwdata (pwdata), .pwrite (pwrite),
    .psel (psel), .penable (penable), .prdata (prdata), .sign (sign), .div (div),
    .band (band), .range (range), .icp (icp), .p (p), .code (code), .trim (trim),
    .cp_en (cp_en), .vhold (vhold), .hold_hi (hold_hi), .hold_lo (hold_lo), .fast (fast),
    .lock (lock), .lol (lol), .range_err (range_err), .search_err (search_err)
  );

  // CLOCKS
  always #(REF_PS / 2) ref_clock = ~ref_clock;

  initial begin
    #(DIV_DELAY_PS);
    forever #(REF_PS / 2) div = ~div;
  end

  // SAMPLER SIGN
  // A 16-bit LFSR stands in for the sampler, changing just after REF rises.
  reg [15:0] noise = 16'h1D2C;

  always @(posedge ref_clock) begin
    noise <= {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};
    sign  <= #100 noise[0];
  end

  // APB
  task write;
    input [5:0]  address;
    input [31:0] data;
    begin
      @(posedge ref_clock);
      #100 paddr = address; pwdata = data; pwrite = 1'b1; psel = 1'b1; penable = 1'b0;
      @(posedge ref_clock);
      #100 penable = 1'b1;
      @(posedge ref_clock);
      #100 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    end
  endtask

  // SEQUENCE
  // Bypass with the reset band and pump code, SSC enabled: the sequencer
  // closes the loop, counts 512 a window, locks and starts the triangle.
  integer cycles;

  initial begin
    repeat (4) @(posedge ref_clock);
    #100 rst_n = 1'b1;
    write(6'h00, 32'h00F);

    cycles = 0;
    while (lock !== 1'b1 && cycles < LOCK_LIMIT) begin
      @(posedge ref_clock);
      cycles = cycles + 1;
    end
    if (lock !== 1'b1) begin
      $display("power_tb: no lock in %0d cycles", LOCK_LIMIT);
      $finish_and_return(1);
    end
    $display("power_tb: lock after %0d cycles", cycles);

    repeat (64) @(posedge ref_clock);
    $dumpfile("power.vcd");
    $dumpvars(2, dut);
    repeat (DUMP_CYCLES) @(posedge ref_clock);
    if (lock !== 1'b1 || lol !== 1'b0) begin
      $display("power_tb: lock lost while the activity was recorded");
      $finish_and_return(1);
    end
    $display("power_tb: %0d cycles recorded with SSC on", DUMP_CYCLES);
    $finish;
  end

endmodule
