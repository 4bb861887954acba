* rail check on the present plot, included inside a .control block after
* each analysis; rails_step names the analysis in the message. A miss stops
* the run, unless rails_fatal is 0, when it only sets rails_bad to 1.
set rails_nets = ( pbias core kick enb vg g1 g2 g3 g4 d1 d2 d3 d4 xr vdref )
set rails_bad = 0
foreach rails_net $rails_nets
  if $rails_bad = 0
    let rails_low = 1e9
    let rails_low = vecmin(v(xdut.$rails_net))
    let rails_high = 1e9
    let rails_high = vecmax(v(xdut.$rails_net) - v(vdd))
    if rails_low = 1e9 | rails_high = 1e9
      echo "rails: no net $rails_net of the sink after the $rails_step, which failed or lacks the net"
      set rails_bad = 1
    else
      if rails_low < -0.05
        echo "rails: $rails_net reaches $&rails_low V, below VSS by more than 50 mV, in the $rails_step"
        set rails_bad = 1
      end
      if rails_high > 0.05
        echo "rails: $rails_net reaches $&rails_high V above VDD, more than 50 mV, in the $rails_step"
        set rails_bad = 1
      end
    end
  end
end
if $rails_bad = 1
  if $rails_fatal = 1
    quit 1
  end
end
