// controller bench input that does not compile
module tb_veldo_ctrl;
    initial $display("failures = 0")
endmodule
