// Controller with one input and one output vector for ngspice d_cosim.
module lazmdac_cosim (
  input  logic [9:0]  in,
  output logic [31:0] out
);

  logic        ph1;
  logic        cal;
  logic        pol;
  logic        strobe;
  logic        en;
  logic        msel;
  logic [14:0] therm;
  logic [1:0]  d;
  logic [3:0]  code;
  logic        done;
  logic [15:0] obs;
  logic [14:0] therm_reversed;
  logic [3:0]  obs_nibble;
  logic [1:0]  nibble;

  lazmdac_ctrl ctrl (
    .clk4x   (in[8]),
    .pd      (in[7]),
    .mode    (in[6]),
    .sync    (in[9]),
    .cmp_hi  (in[5]),
    .cmp_lo  (in[4]),
    .settled (in[3]),
    .sweep   (in[2]),
    .ph1     (ph1),
    .cal     (cal),
    .pol     (pol),
    .strobe  (strobe),
    .en      (en),
    .msel    (msel),
    .therm   (therm),
    .d       (d),
    .code    (code),
    .done    (done),
    .obs     (obs)
  );

  // The d_cosim shim reads a port bit by bit through an int shift, so a port
  // wider than 32 bits comes out wrong. obs is therefore read a nibble at a
  // time, selected by in[1:0].
  assign nibble = in[1:0];

  // The tail bits leave inverted, so a single inverter in the drivers
  // restores them ahead of the bias switches.
  always_comb begin
    for (int k = 0; k < 15; k++)
      therm_reversed[14 - k] = ~therm[k];
    obs_nibble = obs[4 * nibble +: 4];
  end

  // Pin order follows the bits from out[31] down, with t1_n first
  assign out = {ph1, cal, pol, strobe, en, msel, therm_reversed, d, code, done, obs_nibble};

endmodule
