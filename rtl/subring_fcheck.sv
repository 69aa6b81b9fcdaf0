// Production frequency check: ring cycles counted in a window timed from the tester clock.
`timescale 1ns / 1ps

module subring_fcheck #(
    parameter int WINDOW = 4096, // tck cycles the gate is open
    parameter int TIMEOUT = 64   // tck cycles the ring domain gets to leave reset, and again to answer
) (
    input  logic        tck,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] lim_lo,
    input  logic [15:0] lim_hi,
    input  logic        rclk,
    output logic [15:0] count,
    output logic        done,
    output logic        pass
);

    localparam int TIMER_BITS = $clog2((WINDOW > TIMEOUT ? WINDOW : TIMEOUT) + 1);
    localparam int FLUSH = 3; // tck cycles of ring reset after a time-out, so both return synchronisers read 0

    typedef enum logic [2:0] {IDLE, ARM, GATE, WAIT, DECIDE, FLUSHING} state_t;

    // TESTER CLOCK RESET
    logic [1:0] tck_reset_sync;
    logic       tck_rst_n;

    always_ff @(posedge tck or negedge rst_n)
        if (!rst_n) tck_reset_sync <= 2'b00;
        else        tck_reset_sync <= {tck_reset_sync[0], 1'b1};

    assign tck_rst_n = tck_reset_sync[1];

    // RING CLOCK RESET
    // A time-out resets the ring domain without its clock, because a stalled ring would
    // otherwise keep its old window, count and parity into a later measurement. Release
    // waits for two ring edges, and the next window waits until the tester side sees that
    // release (live_sync).
    logic       flush;
    logic       ring_clear_n;
    logic [1:0] ring_reset_sync;
    logic       ring_rst_n;

    assign ring_clear_n = rst_n & ~flush;

    always_ff @(posedge rclk or negedge ring_clear_n)
        if (!ring_clear_n) ring_reset_sync <= 2'b00;
        else               ring_reset_sync <= {ring_reset_sync[0], 1'b1};

    assign ring_rst_n = ring_reset_sync[1];

    // RING DOMAIN
    logic        gate;        // window, tck domain
    logic        parity;      // request toggle, tck domain
    logic [1:0]  gate_sync;
    logic [1:0]  parity_sync;
    logic        gate_last;
    logic [15:0] ring_count;
    logic        answer;      // parity of the last closed window

    always_ff @(posedge rclk or negedge ring_rst_n)
        if (!ring_rst_n) begin
            gate_sync   <= 2'b00;
            parity_sync <= 2'b00;
            gate_last   <= 1'b0;
            ring_count  <= '0;
            answer      <= 1'b0;
        end else begin
            gate_sync   <= {gate_sync[0], gate};
            parity_sync <= {parity_sync[0], parity};
            gate_last   <= gate_sync[1];

            if (gate_sync[1] && !gate_last)        ring_count <= 16'd1;
            else if (gate_sync[1] && ~&ring_count) ring_count <= ring_count + 16'd1;

            if (!gate_sync[1] && gate_last) answer <= parity_sync[1];
        end

    // RETURN SYNCHRONISERS
    logic [1:0] answer_sync;
    logic [1:0] live_sync;

    always_ff @(posedge tck or negedge tck_rst_n)
        if (!tck_rst_n) begin
            answer_sync <= 2'b00;
            live_sync   <= 2'b00;
        end else begin
            answer_sync <= {answer_sync[0], answer};
            live_sync   <= {live_sync[0], ring_rst_n};
        end

    // TESTER DOMAIN
    // count takes ring_count only once the answer with this parity has come through its
    // synchroniser, so the word has been still for two tck cycles and needs no synchroniser
    // of its own. The limits are compared a cycle later, on the captured word.
    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic                  start_last;

    always_ff @(posedge tck or negedge tck_rst_n)
        if (!tck_rst_n) begin
            state      <= IDLE;
            timer      <= '0;
            start_last <= 1'b0;
            gate       <= 1'b0;
            parity     <= 1'b0;
            flush      <= 1'b0;
            count      <= '0;
            done       <= 1'b0;
            pass       <= 1'b0;
        end else begin
            start_last <= start;

            case (state)
                IDLE:
                    if (start && !start_last) begin
                        parity <= ~parity;
                        done   <= 1'b0;
                        pass   <= 1'b0;
                        timer  <= TIMER_BITS'(TIMEOUT - 1);
                        state  <= ARM;
                    end

                // A ring that is still dead gets its window anyway, and then times out or
                // answers with a short count.
                ARM:
                    if (live_sync[1] || timer == '0) begin
                        gate  <= 1'b1;
                        timer <= TIMER_BITS'(WINDOW - 1);
                        state <= GATE;
                    end else begin
                        timer <= timer - 1'b1;
                    end

                GATE:
                    if (timer == '0) begin
                        gate  <= 1'b0;
                        timer <= TIMER_BITS'(TIMEOUT - 1);
                        state <= WAIT;
                    end else begin
                        timer <= timer - 1'b1;
                    end

                WAIT:
                    if (answer_sync[1] == parity) begin
                        count <= ring_count;
                        state <= DECIDE;
                    end else if (timer == '0) begin
                        count  <= '0;
                        flush  <= 1'b1;
                        parity <= 1'b0;
                        timer  <= TIMER_BITS'(FLUSH - 1);
                        state  <= FLUSHING;
                    end else begin
                        timer <= timer - 1'b1;
                    end

                DECIDE: begin
                    pass  <= count >= lim_lo && count <= lim_hi;
                    done  <= 1'b1;
                    state <= IDLE;
                end

                FLUSHING:
                    if (timer == '0) begin
                        flush <= 1'b0;
                        done  <= 1'b1;
                        state <= IDLE;
                    end else begin
                        timer <= timer - 1'b1;
                    end

                default: state <= IDLE;
            endcase
        end

endmodule
