`timescale 1ns / 1ps
// Flacap self-test sequencer

// A code set at a rising edge reaches the channel in the next P1 and is read at the second
// rising edge after it, because the comparator strobes the sample held after that P1.
module sequencer (
    input  logic clk,    // CLK: rising edge starts P1
    input  logic rst_n,  // asynchronous reset, active low
    input  logic start,  // asynchronous run request (ST pin)
    input  logic lo,     // window comparator: reading above the low threshold
    input  logic hi,     // window comparator: reading above the high threshold
    output logic inj,    // self-test injection on
    output logic swap,   // injection and comparator inputs swapped (-40 fF)
    output logic sten,   // self-test enable: ladder and strobe on
    output logic pass,   // all three readings passed (valid with done)
    output logic done    // run finished
);
  typedef enum logic [1:0] {IDLE, ZERO, POS, NEG} step_t;

  step_t      step;
  logic [1:0] start_sync;  // two-flop synchroniser
  logic       start_q;     // synchronised start, one clock later (edge detect)
  logic       wait_done;   // one clock since the last change: read at the next
  logic       ok;          // the readings so far passed

  wire start_rise = start_sync[1] & ~start_q;
  wire zero_ok    = ~lo & ~hi;
  wire step_ok    = lo & ~hi;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= 2'b00;
      start_q    <= 1'b0;
      step       <= IDLE;
      wait_done  <= 1'b0;
      ok         <= 1'b0;
      inj        <= 1'b0;
      swap       <= 1'b0;
      sten       <= 1'b0;
      pass       <= 1'b0;
      done       <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], start};
      start_q    <= start_sync[1];
      if (start_rise) begin
        step      <= ZERO;
        wait_done <= 1'b0;
        ok        <= 1'b1;
        inj       <= 1'b0;
        swap      <= 1'b0;
        sten      <= 1'b1;
        pass      <= 1'b0;
        done      <= 1'b0;
      end else if (step != IDLE) begin
        if (!wait_done) begin
          wait_done <= 1'b1;
        end else begin
          wait_done <= 1'b0;
          case (step)
            ZERO: begin
              ok   <= ok & zero_ok;
              step <= POS;
              inj  <= 1'b1;
              swap <= 1'b0;
            end
            POS: begin
              ok   <= ok & step_ok;
              step <= NEG;
              inj  <= 1'b1;
              swap <= 1'b1;
            end
            default: begin  // NEG
              pass <= ok & step_ok;
              done <= 1'b1;
              step <= IDLE;
              inj  <= 1'b0;
              swap <= 1'b0;
              sten <= 1'b0;
            end
          endcase
        end
      end
    end
  end
endmodule
