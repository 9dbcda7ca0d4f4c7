// ---------------------------------------------------------------------------
// cal_sar.sv    Offset calibration sequencer and trim search
// ---------------------------------------------------------------------------

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_out,
    output logic       conn,
    output logic       zero,
    output logic [5:0] trim,
    output logic       half,
    output logic       cmp_en,
    output logic       cmp_clk,
    output logic       done
);

    typedef enum logic [2:0] {
        IDLE   = 3'd0,
        OPEN   = 3'd1,
        SETTLE = 3'd2,
        SIGN   = 3'd3,
        SEARCH = 3'd4,
        UNZERO = 3'd5,
        FINISH = 3'd6
    } state_t;

    state_t     state;
    logic [1:0] sync;
    logic       core_rst_n;
    logic [4:0] probe;
    logic       isolated;
    logic       strobe;

    // ------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    assign core_rst_n = sync[1];

    // ------------------------------------------------------------------
    // Sequence and search
    // ------------------------------------------------------------------

    // Every flop resets to 0 and conn is decoded from flops at 0, so the
    // outputs already hold their reset levels in a two-state simulator that
    // starts from zero before any reset edge is seen.
    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            state    <= IDLE;
            probe    <= 5'b0;
            trim     <= 6'b0;
            isolated <= 1'b0;
            zero     <= 1'b0;
            half     <= 1'b0;
            cmp_en   <= 1'b0;
            strobe   <= 1'b0;
            done     <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    isolated <= 1'b1;
                    cmp_en   <= 1'b1;
                    state    <= OPEN;
                end

                OPEN: begin
                    zero  <= 1'b1;
                    state <= SETTLE;
                end

                SETTLE: begin
                    strobe <= 1'b1;
                    state  <= SIGN;
                end

                SIGN: begin
                    trim[5] <= cmp_out;
                    trim[4] <= 1'b1;
                    probe   <= 5'b10000;
                    state   <= SEARCH;
                end

                // A magnitude bit stays set while the output has not crossed
                // vref, which is while cmp_out still equals the sign.
                SEARCH: begin
                    if (cmp_out != trim[5])
                        trim[4:0] <= (trim[4:0] & ~probe) | (probe >> 1);
                    else
                        trim[4:0] <= trim[4:0] | (probe >> 1);
                    probe <= probe >> 1;
                    if (probe[0]) begin
                        zero   <= 1'b0;
                        half   <= 1'b1;
                        cmp_en <= 1'b0;
                        strobe <= 1'b0;
                        state  <= UNZERO;
                    end
                end

                UNZERO: begin
                    isolated <= 1'b0;
                    done     <= 1'b1;
                    state    <= FINISH;
                end

                default: state <= FINISH;
            endcase
        end
    end

    // ------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------

    // conn is held low by zero itself. An abort resets isolated and zero
    // together, and the series switches must not close before the shunt
    // has opened, whichever flop leaves reset first.
    assign conn = ~isolated & ~zero;

    // strobe only changes on the rising edge, while ~clk is low, so the
    // gated strobe cannot glitch.
    assign cmp_clk = ~clk & strobe;

endmodule
