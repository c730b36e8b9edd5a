module sinc3_decimator (
    input  logic        clkd,
    input  logic        rst_n,
    input  logic        bs,
    output logic [21:0] data,
    output logic        valid
);

    // reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clkd or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // bs changes early in the cycle, so it is taken on the falling edge
    logic bit_sample;

    always_ff @(negedge clkd or negedge reset_n) begin
        if (!reset_n) bit_sample <= 1'b0;
        else          bit_sample <= bs;
    end

    // integrators at the bit rate
    logic [21:0] integrator1, integrator2, integrator3;

    always_ff @(posedge clkd or negedge reset_n) begin
        if (!reset_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + {21'd0, bit_sample};
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end
    end

    // decimation phase
    logic [6:0] phase;
    logic       decimate;

    always_ff @(posedge clkd or negedge reset_n) begin
        if (!reset_n) phase <= '0;
        else          phase <= phase + 7'd1;
    end

    assign decimate = phase == 7'd127;

    // combs at fs/128
    logic [21:0] comb1_delay, comb2_delay, comb3_delay;
    logic [21:0] comb1, comb2, comb3;

    assign comb1 = integrator3 - comb1_delay;
    assign comb2 = comb1 - comb2_delay;
    assign comb3 = comb2 - comb3_delay;

    always_ff @(posedge clkd or negedge reset_n) begin
        if (!reset_n) begin
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
            data        <= '0;
            valid       <= 1'b0;
        end else begin
            valid <= decimate;
            if (decimate) begin
                comb1_delay <= integrator3;
                comb2_delay <= comb1;
                comb3_delay <= comb2;
                data        <= comb3;
            end
        end
    end

endmodule
