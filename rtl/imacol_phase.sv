// imacol frame phases

package imacol_phase;

  // Decode one phase of the Johnson frame counter
  function automatic logic phase_is(input logic [3:0] p, input int k);
    case (k)
      0: phase_is = ~p[3] & ~p[0];
      1: phase_is = p[0] & ~p[1];
      2: phase_is = p[1] & ~p[2];
      3: phase_is = p[2] & ~p[3];
      4: phase_is = p[3] & p[0];
      5: phase_is = p[1] & ~p[0];
      6: phase_is = p[2] & ~p[1];
      default: phase_is = p[3] & ~p[2];
    endcase
  endfunction

endpackage
