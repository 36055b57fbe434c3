// ---------------------------------------------------------------------------
// opastim_seq_cosim.sv           sequencer with packed ports for d_cosim
// ---------------------------------------------------------------------------

// vlnggen orders a module's ports by its own rules, so the sequencer is
// reached through one input and one output vector whose bit order is fixed
// here. The d_cosim instance lists each vector from its top bit down.
module opastim_seq_cosim (
    input  logic [19:0] inputs,
    output logic [9:0]  outputs
);

    opastim_seq sequencer (
        .clk          (inputs[0]),
        .rst_n        (inputs[1]),
        .start        (inputs[2]),
        .amplitude    (inputs[7:3]),
        .duration     (inputs[12:8]),
        .gap          (inputs[17:13]),
        .anodic_first (inputs[18]),
        .short_en     (inputs[19]),
        .en           (outputs[0]),
        .cath         (outputs[1]),
        .anod         (outputs[2]),
        .code         (outputs[7:3]),
        .busy         (outputs[8]),
        .short        (outputs[9])
    );

endmodule
