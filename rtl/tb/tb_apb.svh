// apb master tasks
task automatic apb_write(input logic [7:0] address, input logic [31:0] data, output logic error);
    @(negedge clk_ref);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = address;
    pwdata  = data;
    @(negedge clk_ref);
    penable = 1'b1;
    #1 error = pslverr;
    @(negedge clk_ref);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
endtask

task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    @(negedge clk_ref);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = address;
    @(negedge clk_ref);
    penable = 1'b1;
    #1 data = prdata;
    @(negedge clk_ref);
    psel    = 1'b0;
    penable = 1'b0;
endtask
