// ============================================================================
// sequencer.sv    frame sequencer and weight bank of the shaper
// ============================================================================
`timescale 1ns / 1ps

module sequencer #(
    parameter int RESET_CYCLES   = 6,
    parameter int CLAMP_DELAY    = 2,
    parameter int RESET_SLOW     = 24,
    parameter int CLAMP_SLOW     = 16,
    parameter int HOLD_CYCLES    = 4,
    parameter int REFRESH_PERIOD = 32,
    parameter int SAMPLES        = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       speed,
    input  logic       start,
    input  logic       sck,
    input  logic       sdi,
    input  logic       sload,
    output logic       ph,
    output logic       win,
    output logic [5:0] code,
    output logic       sgn,
    output logic       rst_csa,
    output logic       clamp,
    output logic       rst_int,
    output logic       valid,
    output logic       speed_q
);

    localparam int WORD = 7;
    localparam int BITS = SAMPLES * WORD;

    typedef enum logic [2:0] {
        IDLE, REFRESH, RESET, RELEASE, WINDOW, HOLD
    } state_t;

    // serial weight bank, clocked by sck only
    logic [BITS-1:0] bank;

    always_ff @(posedge sck or negedge rst_n)
        if (!rst_n) bank <= '0;
        else        bank <= {bank[BITS-2:0], sdi};

    // load request: sload toggles a flag, which is synchronised to clk
    logic load_toggle;
    logic [2:0] load_sync;
    logic load_pending;

    always_ff @(posedge sload or negedge rst_n)
        if (!rst_n) load_toggle <= 1'b0;
        else        load_toggle <= ~load_toggle;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) load_sync <= '0;
        else        load_sync <= {load_sync[1:0], load_toggle};

    // frame state
    state_t state;
    logic [7:0] count;
    logic [3:0] sample;
    logic [2:0] step;
    logic       half;
    logic       idle_phase;
    logic [4:0] refresh_count;
    logic       copy;

    wire begin_frame = (state == IDLE) && start;
    assign copy = begin_frame && (load_pending || (load_sync[2] ^ load_sync[1]));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                              load_pending <= 1'b0;
        else if (copy)                           load_pending <= 1'b0;
        else if (load_sync[2] ^ load_sync[1])    load_pending <= 1'b1;

    // frame register, loaded by one gated clock pulse at frame start
    logic copy_latched;
    logic frame_clk;
    logic [BITS-1:0] frame;

    always_latch
        if (!clk) copy_latched = copy;

    assign frame_clk = clk & copy_latched;

    always_ff @(posedge frame_clk or negedge rst_n)
        if (!rst_n) frame <= '0;
        else        frame <= bank;

    // phase and sample counters
    wire [2:0] last_step = speed_q ? 3'd7 : 3'd0;

    // In the 160 ns mode the band-limit capacitor sits on x, and the CSA
    // needs longer to pull x back after a full-scale frame.
    wire [7:0] reset_last  = speed_q ? 8'(RESET_SLOW - 1) : 8'(RESET_CYCLES - 1);
    wire [7:0] clamp_delay = speed_q ? 8'(CLAMP_SLOW) : 8'(CLAMP_DELAY);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state         <= IDLE;
            count         <= '0;
            sample        <= '0;
            step          <= '0;
            half          <= 1'b0;
            refresh_count <= '0;
            speed_q       <= 1'b0;
            idle_phase    <= 1'b0;
        end else begin
            refresh_count <= refresh_count + 5'd1;
            // In idle, ph toggles every second cycle: the CMFB holds the
            // integrator's common mode with half the refresh rate.
            if (state != IDLE || refresh_count[0])
                idle_phase <= ~idle_phase;
            case (state)
                IDLE:
                    if (start) begin
                        state   <= REFRESH;
                        speed_q <= speed;
                    end
                REFRESH: begin
                    state <= RESET;
                    count <= '0;
                end
                RESET:
                    if (count == reset_last) begin
                        state <= RELEASE;
                    end else begin
                        count <= count + 8'd1;
                    end
                RELEASE: begin
                    state  <= WINDOW;
                    sample <= '0;
                    step   <= '0;
                    half   <= 1'b0;
                end
                WINDOW:
                    if (step != last_step) begin
                        step <= step + 3'd1;
                    end else begin
                        step <= '0;
                        half <= ~half;
                        if (half) begin
                            if (sample == SAMPLES - 1) begin
                                state <= HOLD;
                                count <= '0;
                            end
                            sample <= sample + 4'd1;
                        end
                    end
                HOLD:
                    if (count == HOLD_CYCLES - 1) begin
                        state         <= IDLE;
                        refresh_count <= '0;
                    end else begin
                        count <= count + 8'd1;
                    end
                default:
                    state <= IDLE;
            endcase
        end

    // frame controls
    wire idle_refresh = (state == IDLE) && (refresh_count == REFRESH_PERIOD - 1);
    wire boost_off    = (state == REFRESH) || idle_refresh;

    logic [WORD-1:0] word;
    assign word = frame[BITS-1 - sample*WORD -: WORD];

    assign win     = (state == WINDOW);
    // Outside the window ph keeps toggling: the CMFB phases are made from it.
    assign ph      = win ? !half : idle_phase;
    assign code    = win ? word[5:0] : 6'd0;
    assign sgn     = win ? word[6]   : 1'b0;
    assign valid   = (state == HOLD);
    assign rst_csa = !boost_off && (state == IDLE || state == RESET);
    // The clamp closes once x has returned to its rest level, so Cc dumps
    // only the drift of one frame into the clamp level.
    assign clamp   = !boost_off && (state == RELEASE
                                    || (state == IDLE && refresh_count >= CLAMP_DELAY)
                                    || (state == RESET && count >= clamp_delay));
    assign rst_int = !boost_off && (state == IDLE || state == RESET || state == RELEASE);

endmodule
