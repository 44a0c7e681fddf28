// =============================================================================
// spq_seq.sv  Test-mode sequencer for the in-band and offset tones
// =============================================================================
`timescale 1ns / 1ps

module spq_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [7:0] settle,
    input  logic       flag,
    output logic       sel,
    output logic       pass_inband,
    output logic       pass_offset,
    output logic       done
);

    typedef enum logic [1:0] {
        IDLE   = 2'd0,
        INBAND = 2'd1,
        OFFSET = 2'd2,
        DONE   = 2'd3
    } state_t;

    state_t     state;
    logic [7:0] settle_held;
    logic [7:0] count;
    logic       flag_meta;
    logic       flag_sync;
    logic       waited;

    // Flag synchroniser
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            flag_meta <= 1'b0;
            flag_sync <= 1'b0;
        end else begin
            flag_meta <= flag;
            flag_sync <= flag_meta;
        end
    end

    // A wait of 0 or 1 lasts one period, any other settle periods
    assign waited = (count <= 8'd1);

    // Sequence
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state       <= IDLE;
            settle_held <= 8'd0;
            count       <= 8'd0;
            sel         <= 1'b0;
            pass_inband <= 1'b0;
            pass_offset <= 1'b0;
            done        <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    sel  <= 1'b0;
                    done <= 1'b0;
                    if (start) begin
                        state       <= INBAND;
                        settle_held <= settle;
                        count       <= settle;
                        pass_inband <= 1'b0;
                        pass_offset <= 1'b0;
                    end
                end

                INBAND: begin
                    if (waited) begin
                        state       <= OFFSET;
                        count       <= settle_held;
                        sel         <= 1'b1;
                        pass_inband <= flag_sync;
                    end else begin
                        count <= count - 8'd1;
                    end
                end

                OFFSET: begin
                    if (waited) begin
                        state       <= DONE;
                        sel         <= 1'b0;
                        pass_offset <= !flag_sync;
                        done        <= 1'b1;
                    end else begin
                        count <= count - 8'd1;
                    end
                end

                DONE: begin
                    if (!start) begin
                        state <= IDLE;
                        done  <= 1'b0;
                    end
                end
            endcase
        end
    end

endmodule
