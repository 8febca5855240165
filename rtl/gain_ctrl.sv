module gain_ctrl (
    input  logic phi1,
    input  logic phi2,
    input  logic gain,
    input  logic chop,
    input  logic rst_n,
    output logic x8,
    output logic ready,
    output logic preset,
    output logic swap,
    output logic sign
);

    logic [1:0] gain_sync;
    logic [1:0] reset_sync;
    logic [1:0] chop_sync;

    // reset synchroniser, so preset drops on the second phi1 edge after release
    always_ff @(posedge phi1 or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync <= 2'b00;
            ready <= 1'b0;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
            ready <= reset_sync[1];
        end
    end

    assign preset = ~reset_sync[1];

    // gain synchroniser and range register
    always_ff @(posedge phi1 or negedge rst_n) begin
        if (!rst_n) begin
            gain_sync <= 2'b00;
            x8 <= 1'b0;
        end else begin
            gain_sync <= {gain_sync[0], gain};
            x8 <= gain_sync[1];
        end
    end

    // chop synchroniser
    always_ff @(posedge phi1 or negedge rst_n) begin
        if (!rst_n)
            chop_sync <= 2'b00;
        else
            chop_sync <= {chop_sync[0], chop};
    end

    // swap selects the crossed input switches for the next phase 1, and sign reports the
    // conversion now in phase 2. swap restarts straight on the edge before a range change, so
    // that every run of one range pairs a straight and a crossed conversion of that range.
    always_ff @(posedge phi2 or negedge rst_n) begin
        if (!rst_n) begin
            swap <= 1'b0;
            sign <= 1'b0;
        end else begin
            sign <= swap;
            swap <= chop_sync[1] && gain_sync[1] == x8 && !swap;
        end
    end

endmodule
