// Behavioural model of csa_slice, {{ generated }}.
`timescale 1ns / 1ps

module csa_slice (
{%- for port in ports %}
    {{ port.kind }} {{ port.name }}{{ "," if not loop.last }}
{%- endfor %}
);

    // The cell state is a current, set by hierarchical assignment (slice.cell_ua = 40.0), because a real
    // port would break the port order of the subcircuit.
    parameter real SENSE_DELAY_NS = {{ delay_ns }};  // SAE to OUT or OUTB at tt_27
    real cell_ua = 0.0;  // in-read cell current
    real ref_ua = {{ ref_ua }};  // I_REF at tt_27

    wire powered = (VDD === 1'b1) && (VSS === 1'b0);
    wire reset = powered && PRE === 1'b1;
    wire holding = powered && PRE === 1'b0;
    reg out_state = 1'b0;
    reg outb_state = 1'b0;
    integer strobes = 0;  // a reset or a new strobe cancels a pending decision

    assign OUT = reset ? 1'b0 : holding ? out_state : 1'bx;
    assign OUTB = reset ? 1'b0 : holding ? outb_state : 1'bx;

    // RESET
    always @(posedge reset) begin
        strobes = strobes + 1;
        out_state = 1'b0;
        outb_state = 1'b0;
    end

    always @(negedge powered) begin
        strobes = strobes + 1;
        out_state = 1'bx;
        outb_state = 1'bx;
    end

    // STROBE
    // A strobe with EN low leaves X and Y without current, so the latch decides on nothing and both
    // outputs are unknown.
    always @(posedge SAE) begin : strobe
        integer own;
        reg lrs;
        if (holding) begin
            strobes = strobes + 1;
            own = strobes;
            if (EN === 1'b1) begin
                lrs = cell_ua > ref_ua;
                #(SENSE_DELAY_NS);
                if (own == strobes) begin
                    out_state = lrs;
                    outb_state = !lrs;
                end
            end else begin
                out_state = 1'bx;
                outb_state = 1'bx;
            end
        end
    end

endmodule
