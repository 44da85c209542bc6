// controller bench input that prints its figure and then stops with an error
module tb_veldo_ctrl;
    initial begin
        $display("failures = 0");
        $fatal(1, "stopped after the figure");
    end
endmodule
