// Reads of the behavioural csa_slice model, printed for tests/test_verilog_model.py.
`timescale 1ns / 1ps

module csa_slice_model_tb;

    wire bl, vbl, vpref, vclamp, out, outb;
    reg en = 1'b0;
    reg pre = 1'b1;
    reg sae = 1'b0;
    wire vdd = 1'b1;
    wire vss = 1'b0;
    real lrs_ua, hrs_ua, settle_ns, integrate_ns, started;

    csa_slice slice (bl, vbl, vpref, vclamp, en, pre, sae, out, outb, vdd, vss);

    task precharge(input string when);
        begin
            #0.5 $display("precharge %s out=%b outb=%b", when, out, outb);
        end
    endtask

    task read(input string name, input real current);
        begin
            slice.cell_ua = current;
            precharge("before");

            // A strobe while PRE is high must leave both outputs low.
            sae = 1'b1;
            #1 $display("precharge strobed out=%b outb=%b", out, outb);
            sae = 1'b0;

            #0.5 en = 1'b1;
            #(settle_ns) pre = 1'b0;
            #(integrate_ns) sae = 1'b1;
            started = $realtime;
            fork : decided
                begin
                    @(posedge out or posedge outb) disable decided;
                end
                begin
                    #5 disable decided;
                end
            join
            $display("read %s cell_ua=%.3f out=%b outb=%b delay_ns=%.4f", name, current, out, outb,
                     $realtime - started);
            #1 en = 1'b0;
            sae = 1'b0;
            pre = 1'b1;
            precharge("after");
        end
    endtask

    initial begin
        if (!$value$plusargs("lrs_ua=%f", lrs_ua) || !$value$plusargs("hrs_ua=%f", hrs_ua)
                || !$value$plusargs("settle_ns=%f", settle_ns) || !$value$plusargs("integrate_ns=%f", integrate_ns)) begin
            $display("error: the bench needs +lrs_ua, +hrs_ua, +settle_ns and +integrate_ns");
            $finish;
        end
        $display("model delay_ns=%.4f ref_ua=%.3f", slice.SENSE_DELAY_NS, slice.ref_ua);
        read("lrs", lrs_ua);
        read("hrs", hrs_ua);
        read("above", slice.ref_ua + 0.001);
        read("equal", slice.ref_ua);
        $display("done");
        $finish;
    end

endmodule
