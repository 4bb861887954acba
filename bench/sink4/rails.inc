* rail check on the present plot, included inside a .control block after
* each analysis; rails_step names the analysis in the message, and a miss
* stops the run
set rails_nets = ( pbias core kick enb vg g1 g2 g3 g4 d1 d2 d3 d4 xr vdref )
foreach rails_net $rails_nets
  let rails_low = 1e9
  let rails_low = vecmin(v(xdut.$rails_net))
  let rails_high = 1e9
  let rails_high = vecmax(v(xdut.$rails_net) - v(vdd))
  if rails_low = 1e9 | rails_high = 1e9
    echo "rails: no net $rails_net of the sink after the $rails_step, which failed or lacks the net"
    quit 1
  end
  if rails_low < -0.05
    echo "rails: $rails_net reaches $&rails_low V, below VSS by more than 50 mV, in the $rails_step"
    quit 1
  end
  if rails_high > 0.05
    echo "rails: $rails_net reaches $&rails_high V above VDD, more than 50 mV, in the $rails_step"
    quit 1
  end
end
