// taifilt trim search, co-simulation wrapper
`timescale 1ns / 1ps

// One vector each way, because vlnggen reorders scalar ports.
//   in[0]  clk          out[4:0] trim[4:0]
//   in[1]  rst_n        out[5]   charge
//   in[2]  compare      out[6]   discharge
//                       out[7]   strobe
//                       out[8]   threshold_enable
//                       out[9]   preset
//                       out[10]  done
module taifilt_cal_cosim (
  input  logic [2:0]  in,
  output logic [10:0] out
);

  taifilt_cal search (
    .clk              (in[0]),
    .rst_n            (in[1]),
    .compare          (in[2]),
    .trim             (out[4:0]),
    .charge           (out[5]),
    .discharge        (out[6]),
    .strobe           (out[7]),
    .threshold_enable (out[8]),
    .preset           (out[9]),
    .done             (out[10])
  );

endmodule
