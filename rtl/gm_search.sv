// Negative-Gm cell search

`timescale 1ps / 1ps

module gm_search (
    input  logic       ref_clk,
    input  logic       reset_n,

    input  logic       clear,
    input  logic       run,
    input  logic [3:0] detector_wait,
    input  logic       above,

    output logic       strobe,
    output logic [3:0] gm_en,
    output logic       done
);

    // The strobe reaches cmp_clk one cycle later through the sequencer, and the
    // comparator's decision then needs two cycles of synchroniser
    localparam int RESULT_CYCLES = 4;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        STROBE,
        RESULT,
        DONE
    } state_t;

    state_t     state;
    logic [3:0] counter;

    assign strobe = state == STROBE;
    assign done   = state == DONE;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            state   <= IDLE;
            counter <= '0;
            gm_en   <= '0;
        end else if (clear) begin
            state   <= IDLE;
            counter <= '0;
            gm_en   <= '0;
        end else if (!run) begin
            state <= IDLE;
        end else begin
            case (state)
                // Start from no cells
                IDLE: begin
                    gm_en   <= '0;
                    counter <= detector_wait;
                    state   <= SETTLE;
                end

                // Wait for the detector
                SETTLE:
                    if (counter == 0) state <= STROBE;
                    else              counter <= counter - 4'd1;

                STROBE: begin
                    counter <= 4'(RESULT_CYCLES - 1);
                    state   <= RESULT;
                end

                // Stop above the reference, else add a cell
                RESULT:
                    if (counter != 0) begin
                        counter <= counter - 4'd1;
                    end else if (above) begin
                        state <= DONE;
                    end else begin
                        gm_en   <= {gm_en[2:0], 1'b1};
                        counter <= detector_wait;

                        // Stop once the fourth cell is on
                        if (gm_en[2]) state <= DONE;
                        else          state <= SETTLE;
                    end

                DONE: ;

                default: state <= IDLE;
            endcase
        end

endmodule
