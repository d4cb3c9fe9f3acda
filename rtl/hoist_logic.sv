// Conversion logic of hoist-therm: request flag, clock gate, synchronisers, sequencer and counter.
module hoist_logic (
    input  logic        clk,       // free-running 20 MHz
    input  logic        rst_n,
    input  logic        req,
    input  logic        cmp,
    output logic        pre_n,
    output logic        en,
    output logic [19:0] count,
    output logic        valid,
    output logic        busy,
    output logic        overflow,
    output logic        error
);

    logic       flag;
    logic       flag_clear_n;
    logic       gate_open;
    logic       gclk;
    logic [1:0] flag_sync;
    logic [1:0] rst_sync;
    logic [1:0] cmp_sync;
    logic       count_clear;
    logic       count_run;
    logic       count_full;
    logic       rst_ok;

    // REQUEST FLAG
    // The request edge itself clocks this flop, so nothing on the free-running
    // clock toggles in idle. It is held clear while a conversion runs. D is
    // rst_n rather than a constant, so the flow places no tie cell here.
    assign flag_clear_n = rst_n & ~busy;

    always_ff @(posedge req or negedge flag_clear_n) begin
        if (!flag_clear_n) flag <= 1'b0;
        else               flag <= rst_n;
    end

    // CLOCK GATE
    // Reset holds the gate open until its release has passed the synchroniser.
    assign gate_open = flag | busy | ~rst_ok;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (gate_open),
        .GCLK (gclk)
    );

    // SYNCHRONISERS
    // Every flop here holds D equal to Q in idle, so a runt first pulse from
    // the gate can only upset the first stage of the flag synchroniser.
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) rst_sync <= '0;
        else        rst_sync <= {rst_sync[0], rst_n};
    end

    assign rst_ok = rst_sync[1];

    always_ff @(posedge gclk or negedge rst_ok) begin
        if (!rst_ok) begin
            flag_sync <= '0;
            cmp_sync  <= '0;
        end else begin
            flag_sync <= {flag_sync[0], flag};
            cmp_sync  <= {cmp_sync[0], cmp & en};
        end
    end

    // SEQUENCER AND COUNTER
    hoist_ctrl ctrl (
        .clk         (gclk),
        .rst_n       (rst_ok),
        .start       (flag_sync[1]),
        .cmp_sync    (cmp_sync[1]),
        .count_full  (count_full),
        .busy        (busy),
        .pre_n       (pre_n),
        .en          (en),
        .count_clear (count_clear),
        .count_run   (count_run),
        .valid       (valid),
        .overflow    (overflow),
        .error       (error)
    );

    hoist_counter #(.WIDTH(20)) counter (
        .clk   (gclk),
        .rst_n (rst_ok),
        .clear (count_clear),
        .run   (count_run),
        .count (count),
        .full  (count_full)
    );

endmodule
