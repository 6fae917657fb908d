// LIGHT-KINDLE real-number model

// Runs in Icarus Verilog 13 (iverilog -g2012). The reals are module variables rather than ports, and one
// always block integrates them with a fixed time step.
`timescale 1ns/1ps

module kindle_model (input logic light, input logic hold, input logic clear, input logic load_en, output logic pg);

  // Pump: open-circuit voltage behind N/(fC); defaults are the fit at tt
  parameter real STAGES = 12.0;
  parameter real FREQUENCY = 0.752e6;
  parameter real PUMP_CAP = 9.62e-12;
  parameter real OPEN_CIRCUIT = 4.761;
  parameter real STAGE_CHARGE_CAP = 49.6e-12;

  // Cell, as its equation
  parameter real CELL_VOC = 0.5;
  parameter real PHOTOCURRENT = 50e-6;
  parameter real SHUNT = 1e6;
  parameter real SERIES = 1e3;
  parameter real IDEALITY = 1.3;
  parameter real TEMPERATURE = 27.0;

  // Pump input: cell-limited VIN and the current that does not reach the stages
  parameter real VIN_LOADED = 0.372;
  parameter real OVERHEAD = 21.0e-6;

  // Oscillator and boosted rail
  parameter real START_DELAY = 6.21e-6;
  parameter real VB_BOOST = 0.361;
  parameter real VB_RISE = 0.596e-6;
  parameter real READY_MARGIN = 0.353;

  // Detector and output loads
  parameter real RISE_TRIP = 2.498;
  parameter real FALL_TRIP = 2.299;
  parameter real DETECTOR_RES = 172e6;
  parameter real LOAD_CAP = 0.0;
  parameter real LOAD_RES = 1e30;
  parameter real ON_DIE_CAP = 100e-12;
  parameter real CLEAR_RES = 9e3;

  parameter real STEP = 10e-9;

  localparam real THERMAL = 1.380649e-23 / 1.602176634e-19;

  real vout = 0.0;
  real vin = 0.0;
  real vb = 0.0;
  real boost = 0.0;
  real i_pump = 0.0;
  real i_cell = 0.0;
  real i_loaded = 0.0;
  real cell_limit = 0.0;
  real lit_time = 0.0;
  real stop_time = 0.0;
  real resistance;
  real slope;
  real photo;
  real junction;
  real load;
  real total_cap;
  real demand;
  real residual;
  real derivative;
  integer k;
  logic running = 1'b0;
  logic pumping = 1'b0;
  logic ready = 1'b0;

  // Solve the cell once for its current at the loaded VIN: I = Iph - Id(VIN + I Rs) - (VIN + I Rs)/Rsh
  initial begin
    pg = 1'b0;
    slope = IDEALITY * THERMAL * (TEMPERATURE + 273.15);
    i_loaded = PHOTOCURRENT;
    for (k = 0; k < 40; k = k + 1) begin
      junction = VIN_LOADED + i_loaded * SERIES;
      residual = i_loaded - PHOTOCURRENT + diode(junction) + junction / SHUNT;
      derivative = 1.0 + SERIES * diode_slope(junction) + SERIES / SHUNT;
      i_loaded = i_loaded - residual / derivative;
    end
    cell_limit = (i_loaded - OVERHEAD) / (STAGES + 1.0);
    junction = CELL_VOC;
  end

  // Shunt diode current at a junction voltage, scaled to the stated open-circuit voltage
  function automatic real diode(input real v);
    diode = (PHOTOCURRENT - CELL_VOC / SHUNT) * ($exp(v / slope) - 1.0) / ($exp(CELL_VOC / slope) - 1.0);
  endfunction

  function automatic real diode_slope(input real v);
    diode_slope = (diode(v) + (PHOTOCURRENT - CELL_VOC / SHUNT) / ($exp(CELL_VOC / slope) - 1.0)) / slope;
  endfunction

  always begin
    #(STEP * 1e9);

    resistance = STAGES / (FREQUENCY * PUMP_CAP);
    photo = light ? PHOTOCURRENT : 0.0;

    // Time the oscillator's start from the light
    lit_time = light ? lit_time + STEP : 0.0;
    running = light && lit_time >= START_DELAY && !hold && !pg;

    // Resume one clock period after a stop by PG or HOLD
    stop_time = running ? stop_time + STEP : 0.0;

    // Raise VB above VIN while the clock runs; it keeps its charge while stopped
    if (!light)
      boost = boost * $exp(-STEP / VB_RISE);
    else if (running)
      boost = VB_BOOST + (boost - VB_BOOST) * $exp(-STEP / VB_RISE);
    ready = boost >= READY_MARGIN;
    pumping = running && ready && stop_time >= 1.0 / FREQUENCY;

    // Pump output: the Thevenin line, capped by the cell, never backwards
    i_pump = 0.0;
    if (pumping) begin
      i_pump = (OPEN_CIRCUIT - vout) / resistance;
      if (i_pump > cell_limit) i_pump = cell_limit;
      if (i_pump < 0.0) i_pump = 0.0;
    end

    // Follow VIN at the drawn current: a few Newton steps on the junction from the last step's value
    demand = pumping ? (STAGES + 1.0) * i_pump + OVERHEAD : 0.0;
    for (k = 0; k < 4; k = k + 1) begin
      residual = photo - diode(junction) - junction / SHUNT - demand;
      junction = junction + residual / (diode_slope(junction) + 1.0 / SHUNT);
      if (junction > CELL_VOC + 0.2) junction = CELL_VOC + 0.2;
      if (junction < 0.0) junction = 0.0;
    end
    i_cell = photo - diode(junction) - junction / SHUNT;
    vin = light ? junction - i_cell * SERIES : 0.0;
    vb = vin + boost;

    // Output node: pump into the stage charge, the loads and the clear device
    load = vout / LOAD_RES + vout / DETECTOR_RES + (clear ? vout / CLEAR_RES : 0.0);
    total_cap = STAGE_CHARGE_CAP + LOAD_CAP + (load_en ? ON_DIE_CAP : 0.0);
    vout = vout + (i_pump - load) * STEP / total_cap;
    if (vout < 0.0) vout = 0.0;

    // Detector: static rising and falling trips
    if (vout >= RISE_TRIP) pg = 1'b1;
    else if (vout <= FALL_TRIP) pg = 1'b0;
  end

endmodule
