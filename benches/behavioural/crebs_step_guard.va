// CREBS loop step guard

`include "disciplines.vams"

// Bound the time step near each edge at the detector's inputs: to fine from lead before a rising
// edge until sharp after it, where the detector compares, to settle until rise after it and from
// lead before a falling edge until fall after it, and to coarse elsewhere. The reference edges
// follow from tref and period, the divider edges from the stand-in's phase (reference cycles,
// rising at a fraction of 0.25).
module crebs_step_guard(phase);
  input phase;
  electrical phase;

  parameter real fine = 2e-12 from (0:inf);
  parameter real settle = 4e-12 from (0:inf);
  parameter real coarse = 50e-12 from (0:inf);
  parameter real lead = 20e-12 from [0:inf);
  parameter real sharp = 150e-12 from [0:inf);
  parameter real rise = 600e-12 from [0:inf);
  parameter real fall = 150e-12 from [0:inf);
  parameter real tref = 0;
  parameter real period = 4e-9 from (0:inf);
  parameter real duty = 0.2 from (0:1);

  real bound, limit, ahead, since, clock, divider, near, after, closest;
  integer index;

  analog begin
    clock = ($abstime - tref) / period;
    divider = V(phase);
    bound = coarse;
    for (index = 0; index < 4; index = index + 1) begin
      case (index)
        0: begin ahead = -clock; near = sharp; after = rise; closest = fine; end
        1: begin ahead = 0.5 - clock; near = fall; after = fall; closest = settle; end
        2: begin ahead = 0.25 - divider; near = sharp; after = rise; closest = fine; end
        default: begin ahead = 0.25 + duty - divider; near = fall; after = fall; closest = settle; end
      endcase
      ahead = (ahead - floor(ahead)) * period;
      since = period - ahead;
      if (ahead <= lead || since <= near)
        limit = closest;
      else if (since <= after)
        limit = settle;
      else
        limit = ahead - lead > closest ? ahead - lead : closest;
      if (limit < bound)
        bound = limit;
    end
    $bound_step(bound);
  end
endmodule
