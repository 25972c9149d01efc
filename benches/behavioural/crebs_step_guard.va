// CREBS loop step guard

`include "disciplines.vams"

// Bound the time step to fine from lead before each edge at the detector's inputs until rise or
// fall past it, and to coarse elsewhere. The reference edges follow from tref and period, the
// divider edges from the stand-in's phase (reference cycles, rising at a fraction of 0.25).
module crebs_step_guard(phase);
  input phase;
  electrical phase;

  parameter real fine = 4e-12 from (0:inf);
  parameter real coarse = 50e-12 from (0:inf);
  parameter real lead = 20e-12 from [0:inf);
  parameter real rise = 600e-12 from [0:inf);
  parameter real fall = 150e-12 from [0:inf);
  parameter real tref = 0;
  parameter real period = 4e-9 from (0:inf);
  parameter real duty = 0.2 from (0:1);

  real bound, ahead, clock, divider, after;
  integer index;

  analog begin
    clock = ($abstime - tref) / period;
    divider = V(phase);
    bound = coarse;
    for (index = 0; index < 4; index = index + 1) begin
      case (index)
        0: begin ahead = -clock; after = rise; end
        1: begin ahead = 0.5 - clock; after = fall; end
        2: begin ahead = 0.25 - divider; after = rise; end
        default: begin ahead = 0.25 + duty - divider; after = fall; end
      endcase
      ahead = (ahead - floor(ahead)) * period;
      if (ahead <= lead || ahead >= period - after)
        bound = fine;
      else if (ahead - lead < bound)
        bound = ahead - lead > fine ? ahead - lead : fine;
    end
    $bound_step(bound);
  end
endmodule
