// sakmod DWA and wake logic

`timescale 1ns/1ps

module sakmod_logic (
  input  logic [9:0]  in,   // {PD, FAST, LCLK, T[6:0]}
  output logic [10:0] out   // {HOLD, S[6:0], D[2:0]}
);

  logic       pd, fast, lclk;
  logic [6:0] therm;
  assign {pd, fast, lclk, therm} = in;

  logic       run;
  logic [4:0] wake_count;
  logic [2:0] pointer;
  logic [2:0] dout;
  logic [2:0] count;
  logic [3:0] sum;
  logic [6:0] select;

  // count fired comparators (tolerates bubbles)
  always_comb begin
    count = 3'd0;
    for (int i = 0; i < 7; i++)
      count = count + {2'b00, therm[i]};
  end

  assign sum = {1'b0, pointer} + {1'b0, count};

  // wake sequencer and pointer
  // PD resets every register to zero, which is the idle state (hold, pointer 0). The
  // XSPICE flops of the whole-circuit benches also start at zero.
  always_ff @(posedge lclk or posedge pd) begin
    if (pd) begin
      run        <= 1'b0;
      wake_count <= 5'd0;
      pointer    <= 3'd0;
      dout       <= 3'd0;
    end else if (!run) begin
      if (wake_count >= (fast ? 5'd24 : 5'd6))
        run <= 1'b1;
      else
        wake_count <= wake_count + 5'd1;
    end else begin
      pointer <= (sum >= 4'd7) ? 3'(sum - 4'd7) : sum[2:0];
      dout    <= count;
    end
  end

  // select elements pointer .. pointer+count-1 (mod 7)
  // The mask is forced low in hold so that no unknown therm reaches the DAC drivers.
  logic [6:0] mask, rotate1, rotate2;
  always_comb begin
    for (int i = 0; i < 7; i++)
      mask[i] = run && (count > 3'(i));
  end
  assign rotate1 = pointer[0] ? {mask[5:0], mask[6]} : mask;
  assign rotate2 = pointer[1] ? {rotate1[4:0], rotate1[6:5]} : rotate1;
  assign select  = pointer[2] ? {rotate2[2:0], rotate2[6:3]} : rotate2;

  assign out = {~run, select, dout};

endmodule
