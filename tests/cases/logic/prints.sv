module prints;
    initial begin
        $display("checks = 12000");
        $display("failures = 3");
        $finish;
    end
endmodule
