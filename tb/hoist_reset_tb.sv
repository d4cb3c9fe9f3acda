// Reset test of hoist_logic: no output bit may be unknown once reset is asserted.
`timescale 1ns / 1ps
module hoist_reset_tb;

    localparam real PERIOD      = 50.0;
    localparam int  RESET_CYCLES = 10;
    localparam int  AFTER_CYCLES = 30;
    localparam int  INSTANCES    = 3;
    localparam int  BITS         = 26;

    // Every input starts unknown. The instances then see req and cmp low, high,
    // and low with cmp left unknown, which en must mask.
    logic                         clk;
    logic                         rst_n;
    logic [INSTANCES-1:0]         req;
    logic [INSTANCES-1:0]         cmp;
    logic [INSTANCES*BITS-1:0]    outputs;
    logic [INSTANCES*BITS-1:0]    unknown_seen;
    bit                           sampling;
    int                           samples;

    genvar index;
    generate
        for (index = 0; index < INSTANCES; index++) begin : inst
            logic [19:0] count;
            logic        pre_n;
            logic        en;
            logic        valid;
            logic        busy;
            logic        overflow;
            logic        error;

            hoist_logic dut (
                .clk      (clk),
                .rst_n    (rst_n),
                .req      (req[index]),
                .cmp      (cmp[index]),
                .pre_n    (pre_n),
                .en       (en),
                .count    (count),
                .valid    (valid),
                .busy     (busy),
                .overflow (overflow),
                .error    (error)
            );

            assign outputs[index*BITS +: BITS] = {error, overflow, busy, valid, count, en, pre_n};
        end
    endgenerate

    // BIT NAMES
    function automatic string instance_name(input int number);
        case (number)
            0:       return "low";
            1:       return "high";
            default: return "cmp_unknown";
        endcase
    endfunction

    function automatic string bit_name(input int position);
        case (position)
            0:       return "pre_n";
            1:       return "en";
            22:      return "valid";
            23:      return "busy";
            24:      return "overflow";
            25:      return "error";
            default: return $sformatf("count[%0d]", position - 2);
        endcase
    endfunction

    // SAMPLING
    task sample;
        int position;
        samples++;
        for (position = 0; position < INSTANCES * BITS; position++) begin
            if ((outputs[position] === 1'bx || outputs[position] === 1'bz) && !unknown_seen[position]) begin
                unknown_seen[position] = 1'b1;
                $display("UNKNOWN %s.%s = %b at %.3f ns", instance_name(position / BITS),
                         bit_name(position % BITS), outputs[position], $realtime);
            end
        end
    endtask

    always @(negedge clk) if (sampling) sample();
    always @(posedge clk) if (sampling) #1 sample();

    // CLOCK
    // clk stays unknown for the first 10 ns, then runs through reset.
    initial begin
        clk = 1'bx;
        #10 clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // SEQUENCE
    initial begin
        int unknown_outputs;
        int position;
        int guard;

        rst_n        = 1'bx;
        req          = 'x;
        cmp          = 'x;
        unknown_seen = '0;
        sampling     = 1'b0;
        samples      = 0;

        #40 rst_n = 1'b0;
        #1;
        sampling = 1'b1;
        sample();

        // inputs settle while reset holds
        #(2 * PERIOD);
        req = 3'b010;
        cmp = 3'bx10;
        #((RESET_CYCLES - 2) * PERIOD + 13.0);
        sample();

        // release between clock edges
        rst_n = 1'b1;
        #1 sample();
        repeat (AFTER_CYCLES) @(posedge clk);

        // one conversion on the low instance
        #7 req[0] = 1'b1;
        #30 req[0] = 1'b0;
        repeat (100) @(posedge clk);
        #3 cmp[0] = 1'b1;
        guard = 0;
        while (inst[0].valid !== 1'b1 && guard < 20) begin
            @(posedge clk);
            guard++;
        end
        repeat (10) @(posedge clk);
        #2;
        sample();
        sampling = 1'b0;

        // bits unknown at one sample or more, over all instances
        unknown_outputs = 0;
        for (position = 0; position < INSTANCES * BITS; position++)
            if (unknown_seen[position]) unknown_outputs++;
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
