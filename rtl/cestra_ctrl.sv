module cestra_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] d,
    input  logic       load,
    input  logic       fast_in,
    input  logic [2:0] trim_in,
    output logic       fast,
    output logic [2:0] trim,
    output logic [2:0] code,
    output logic [3:0] element,
    output logic       bubble
);

    logic [1:0] reset_sync;
    logic       rst_sync_n;
    logic [3:0] d_q;
    logic [2:0] ones;
    logic       out_of_order;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign rst_sync_n = reset_sync[1];

    // The count of ones is the number of DAC units that the flash switched, so a single
    // bubble (0010, 0101, 1011) encodes as the thermometer code it was meant to be.
    assign ones = {2'b00, d_q[0]} + {2'b00, d_q[1]} + {2'b00, d_q[2]} + {2'b00, d_q[3]};
    assign out_of_order = |(d_q[3:1] & ~d_q[2:0]);

    // second retiming, encoder and settings; element keeps the DAC units that were on, for the
    // recombination's weight for each unit, in step with code
    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            d_q     <= 4'b0000;
            code    <= 3'd0;
            element <= 4'b0000;
            bubble  <= 1'b0;
            fast    <= 1'b0;
            trim    <= 3'd0;
        end else begin
            d_q     <= d;
            code    <= ones;
            element <= d_q;
            bubble  <= out_of_order;
            if (load) begin
                fast <= fast_in;
                trim <= trim_in;
            end
        end

endmodule
