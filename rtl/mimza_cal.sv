`timescale 1ns/1ps

module mimza_cal (
  input  logic       clk_ref,
  input  logic       en,
  input  logic [7:0] target,
  input  logic [7:0] count,
  input  logic       half,
  output logic [5:0] code,
  output logic       ring_en,
  output logic       cnt_clr,
  output logic       done,
  output logic       cal_err
);

  localparam int WINDOW = 3;

  typedef enum logic [2:0] {IDLE, SET, COUNT, READ, LOCK, STOP} state_t;

  state_t     state, next;
  logic [1:0] en_sync;
  logic [2:0] bit_index;
  logic [2:0] cycles;
  logic [5:0] kept;
  logic       good;
  logic       clr_rise;
  logic       clr_fall;
  logic [8:0] halves;

  wire en_s = en_sync[1];

  // half ring cycles in the window: the half-cycle flop is set when the window ended in the
  // half period before a rise of the stop tap, half a cycle short of the whole cycles counted
  assign halves = {count, 1'b0} - {8'd0, half};

  // a count at or above target means the trial bit made the ring too fast
  assign kept = halves >= {1'b0, target} ? code & ~(6'd1 << bit_index) : code;

  // a dead ring counts nothing and ends the search at once; a railed code has its count on the
  // wrong side of target
  assign good = count != 8'd0 && kept != 6'd0 && kept != 6'd63;

  // cleared at once, so that even a short low pulse of en restarts the search
  always_ff @(posedge clk_ref or negedge en)
    if (!en) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], 1'b1};

  // en low sends every state to IDLE, except that a finished calibration
  // waits in STOP with its code until the next one starts
  always_comb begin
    next = state;
    if (!en_s) begin
      case (state)
        LOCK, STOP: next = STOP;
        default:    next = IDLE;
      endcase
    end else begin
      case (state)
        IDLE, STOP: next = SET;
        SET:        next = COUNT;
        COUNT:      if (cycles == WINDOW - 1) next = READ;
        READ:       if (bit_index == 3'd0 || count == 8'd0) next = LOCK; else next = SET;
        LOCK:       next = LOCK;
        default:    next = IDLE;
      endcase
    end
  end

  always_ff @(posedge clk_ref) begin
    state <= next;
    if (next == IDLE) begin
      code <= 6'd32;
    end else if (next == SET && state != READ) begin
      code      <= 6'd32;
      bit_index <= 3'd5;
    end else if (state == READ) begin
      code <= bit_index == 3'd0 ? kept : kept | 6'd1 << (bit_index - 3'd1);
      if (bit_index != 3'd0)
        bit_index <= bit_index - 3'd1;
    end
    cycles <= state == COUNT ? cycles + 3'd1 : 3'd0;
  end

  // outputs to the analog side, cleared at once while en is low
  always_ff @(posedge clk_ref or negedge en) begin
    if (!en) begin
      ring_en  <= 1'b0;
      done     <= 1'b0;
      cal_err  <= 1'b0;
      clr_rise <= 1'b0;
    end else begin
      ring_en  <= next == COUNT;
      done     <= next == LOCK && (state == READ ? good : done);
      cal_err  <= next == LOCK && (state == READ ? !good : cal_err);
      clr_rise <= next == SET;
    end
  end

  // counter clear: high from the rising edge that enters SET to the falling edge
  // inside it, so it is released 5 ns before ring_en rises
  always_ff @(negedge clk_ref or negedge en)
    if (!en) clr_fall <= 1'b0;
    else clr_fall <= clr_rise;

  assign cnt_clr = clr_rise && !clr_fall;

endmodule
