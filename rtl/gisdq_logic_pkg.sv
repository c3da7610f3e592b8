// =============================================================================
// gisdq_logic_pkg.sv  shared constants and PRBS7 functions of the logic
// =============================================================================

package gisdq_logic_pkg;

  localparam int unsigned Slicers  = 8;
  localparam int unsigned WordBits = 16;

  // Register addresses
  localparam logic [4:0] AddressControl = 5'h00;
  localparam logic [4:0] AddressStatus  = 5'h01;
  localparam logic [4:0] AddressClip    = 5'h02;
  localparam logic [4:0] AddressVref    = 5'h03;
  localparam logic [4:0] AddressTimeout = 5'h04;
  localparam logic [4:0] AddressErrors  = 5'h05;
  localparam logic [4:0] AddressOffset  = 5'h08;
  localparam logic [4:0] AddressH1      = 5'h10;

  // Register reset values
  localparam logic [7:0]  OffsetReset  = 8'd128;
  localparam logic [4:0]  VrefReset    = 5'd16;
  localparam logic [15:0] TimeoutReset = 16'd16384;

  // Non-zero PRBS7 state loaded on reset and on enable
  localparam logic [6:0]  PrbsSeed     = 7'h7f;

  // Control bits
  localparam int unsigned ControlEnable = 0;
  localparam int unsigned ControlStart  = 1;
  localparam int unsigned ControlPrbs   = 2;
  localparam int unsigned ControlForce  = 3;

  typedef enum logic [1:0] {
    SweepCoarse = 2'd0,
    SweepVref   = 2'd1,
    SweepFine   = 2'd2
  } sweep_e;

  // PRBS7, x^7 + x^6 + 1. State bit 0 holds the newest bit, so the next bit
  // is state[6] ^ state[5] and word bit 0 is the earliest.
  function automatic logic [WordBits-1:0] prbs_word(input logic [6:0] state);
    logic [6:0] running;
    logic       next_bit;
    running = state;
    for (int unsigned j = 0; j < WordBits; j++) begin
      next_bit     = running[6] ^ running[5];
      prbs_word[j] = next_bit;
      running      = {running[5:0], next_bit};
    end
  endfunction

  function automatic logic [6:0] prbs_advance(input logic [6:0] state);
    logic [6:0] running;
    running = state;
    for (int unsigned j = 0; j < WordBits; j++) begin
      running = {running[5:0], running[6] ^ running[5]};
    end
    return running;
  endfunction

  // State after the last seven bits of a received word
  function automatic logic [6:0] prbs_seed(input logic [WordBits-1:0] word);
    for (int unsigned k = 0; k < 7; k++) begin
      prbs_seed[k] = word[WordBits-1-k];
    end
  endfunction

  function automatic logic [3:0] count_byte_ones(input logic [7:0] bits);
    count_byte_ones = '0;
    for (int unsigned j = 0; j < 8; j++) begin
      count_byte_ones = count_byte_ones + 4'(bits[j]);
    end
  endfunction

endpackage
