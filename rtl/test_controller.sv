// Production test controller for the jullowpass ring oscillator.
// When test_mode rises it kicks the first resonator for 4 clock cycles, waits
// 32 cycles, and then counts every change of the comparator over a 512-cycle
// window that opens on the first change, so the count can only fall short. The count and the span from the first to the last
// change are shifted out MSB first, and done stays high until test_mode falls.

`timescale 1ns / 1ps

module test_controller (
    input  logic clk,
    input  logic rst_n,
    input  logic test_mode,
    input  logic comp,
    output logic kick,
    output logic sdo,
    output logic sdo_valid,
    output logic done
);

    localparam int KICK_CYCLES   = 4;
    localparam int WAIT_CYCLES   = 32;
    localparam int WINDOW_CYCLES = 512;
    localparam int FRAME_BITS    = 20;

    typedef enum logic [2:0] {
        IDLE,
        KICKING,
        SETTLING,
        ARMED,
        COUNTING,
        SHIFTING,
        FINISHED
    } state_t;

    state_t state;

    logic       test_mode_meta, test_mode_sync;
    logic       comp_meta, comp_sync, comp_last;
    logic       comp_change;
    logic [9:0] timer;
    logic [9:0] edge_count;
    logic [9:0] span;
    logic [9:0] timer_next;

    assign comp_change = comp_sync ^ comp_last;
    assign timer_next  = timer + 10'd1;

    // synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_mode_meta <= 1'b0;
            test_mode_sync <= 1'b0;
            comp_meta      <= 1'b0;
            comp_sync      <= 1'b0;
            comp_last      <= 1'b0;
        end else begin
            test_mode_meta <= test_mode;
            test_mode_sync <= test_mode_meta;
            comp_meta      <= comp;
            comp_sync      <= comp_meta;
            comp_last      <= comp_sync;
        end
    end

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            timer      <= '0;
            edge_count <= '0;
            span       <= '0;
            kick       <= 1'b0;
            sdo        <= 1'b0;
            sdo_valid  <= 1'b0;
            done       <= 1'b0;
        end else if (!test_mode_sync) begin
            // A test that loses test_mode part way is dropped without a frame.
            state     <= IDLE;
            timer     <= '0;
            kick      <= 1'b0;
            sdo       <= 1'b0;
            sdo_valid <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state      <= KICKING;
                    timer      <= '0;
                    edge_count <= '0;
                    span       <= '0;
                    kick       <= 1'b1;
                end

                KICKING: begin
                    timer <= timer_next;
                    if (timer == KICK_CYCLES - 1) begin
                        state <= SETTLING;
                        timer <= '0;
                        kick  <= 1'b0;
                    end
                end

                SETTLING: begin
                    timer <= timer_next;
                    if (timer == WAIT_CYCLES - 1) begin
                        state <= ARMED;
                        timer <= '0;
                    end
                end

                // The first change opens the window and is counted as one.
                ARMED: begin
                    timer <= timer_next;
                    if (comp_change) begin
                        state      <= COUNTING;
                        timer      <= '0;
                        edge_count <= 10'd1;
                    end else if (timer == WINDOW_CYCLES - 1) begin
                        state <= SHIFTING;
                        timer <= '0;
                    end
                end

                COUNTING: begin
                    timer <= timer_next;
                    if (comp_change) begin
                        if (edge_count != '1)
                            edge_count <= edge_count + 10'd1;
                        span <= timer_next;
                    end
                    if (timer_next == WINDOW_CYCLES - 1) begin
                        state <= SHIFTING;
                        timer <= '0;
                    end
                end

                // count and span shift out of one 20-bit register
                SHIFTING: begin
                    timer <= timer_next;
                    if (timer == FRAME_BITS) begin
                        state     <= FINISHED;
                        sdo       <= 1'b0;
                        sdo_valid <= 1'b0;
                        done      <= 1'b1;
                    end else begin
                        sdo                <= edge_count[9];
                        sdo_valid          <= 1'b1;
                        {edge_count, span} <= {edge_count[8:0], span, 1'b0};
                    end
                end

                FINISHED: ;

                default: state <= IDLE;
            endcase
        end
    end

endmodule
