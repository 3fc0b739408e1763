// ----------------------------------------------------------------------------
// mt_ctrl.sv             gain decode, SAR trim and servo control
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module mt_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] gain,
    input  logic       servo_hold,
    input  logic       cmp,
    output logic [3:0] gsel,
    output logic [5:0] dac,
    output logic       int_rst,
    output logic       strobe,
    output logic       trim_done
);

    localparam logic [5:0] MID_CODE     = 6'd32;
    localparam int         GAIN_CODES   = 5;
    localparam int         CLEAR_CYCLES = 2;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    logic [1:0] release_sync;
    logic       rst_sync_n;
    logic [5:0] code;
    logic [5:0] stored [GAIN_CODES];
    logic [2:0] bit_index;
    logic [2:0] trim_gain;
    logic [2:0] gain_applied;
    logic [1:0] clear_count;
    logic       searching;

    function automatic logic [2:0] gain_index(input logic [2:0] pins);
        return (pins > 3'd4) ? 3'd4 : pins;
    endfunction

    function automatic logic [3:0] thermometer(input logic [2:0] index);
        case (index)
            3'd0:    return 4'b0000;
            3'd1:    return 4'b0001;
            3'd2:    return 4'b0011;
            3'd3:    return 4'b0111;
            default: return 4'b1111;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    // rst_n is asserted at once but released through two flops, so the search
    // leaves reset on a rising edge. gsel and the trial code then change while
    // clk is high, half a period ahead of the first strobe (review R19).
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= '0;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign rst_sync_n = release_sync[1];

    // ------------------------------------------------------------------------
    // Search of all five gain codes, then stored codes
    // ------------------------------------------------------------------------

    // Every gain code is trimmed once at power-up with the input quiet. A later
    // gain change loads the stored code, because a new search would trim the
    // DAC to whatever signal is present at that moment.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            code         <= MID_CODE;
            bit_index    <= 3'd5;
            trim_gain    <= 3'd0;
            gain_applied <= 3'd0;
            clear_count  <= '0;
            searching    <= 1'b1;
            trim_done    <= 1'b0;
            for (int i = 0; i < GAIN_CODES; i++) stored[i] <= MID_CODE;
        end else if (searching) begin
            if (bit_index == 3'd0) begin
                stored[trim_gain] <= {code[5:1], cmp};
                bit_index         <= 3'd5;
                if (trim_gain == 3'(GAIN_CODES - 1)) begin
                    searching    <= 1'b0;
                    trim_done    <= 1'b1;
                    gain_applied <= gain_index(gain);
                    code         <= (gain_index(gain) == trim_gain) ? {code[5:1], cmp}
                                                                  : stored[gain_index(gain)];
                    clear_count  <= 2'(CLEAR_CYCLES);
                end else begin
                    trim_gain <= trim_gain + 3'd1;
                    code      <= MID_CODE;
                end
            end else begin
                code[bit_index]     <= cmp;
                code[bit_index - 1] <= 1'b1;
                bit_index           <= bit_index - 3'd1;
            end
        end else if (gain_index(gain) != gain_applied) begin
            gain_applied <= gain_index(gain);
            code         <= stored[gain_index(gain)];
            clear_count  <= 2'(CLEAR_CYCLES);
        end else if (clear_count != '0) begin
            clear_count <= clear_count - 2'd1;
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    // The comparator evaluates while clk is low, half a period after the trial
    // code was set, and the decision is read on the next rising edge. Every
    // term beside ~clk changes only just after a rising edge, so each strobe
    // is a whole low half-period.
    assign strobe  = searching & rst_sync_n & ~clk;
    assign int_rst = searching | servo_hold | (clear_count != '0);
    assign gsel    = thermometer(!rst_sync_n ? gain_index(gain) :
                                 searching   ? trim_gain        : gain_applied);

    // Offset-binary search code to sign and magnitude: code 32 and 31 draw nothing.
    assign dac = code[5] ? {1'b1, code[4:0]} : {1'b0, ~code[4:0]};

endmodule
