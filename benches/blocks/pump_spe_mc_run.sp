* zero-charge offset under mismatch, each sample redrawn from its own seed before every run
.control
echo "seed vctl_v charge_fc_at_-40ps charge_fc_at_0ps charge_fc_at_40ps spe_ps"
foreach sd 11 12 13 14
  foreach vc 0.3 1.2
    alterparam skew = -40p
    setseed $sd
    reset
    alter vhold dc = $vc
    tran 2p 25.6n
    meas tran qa integ i(vhold) from=$&tstart to=$&tstop
    set q_a = "$&qa"
    alterparam skew = 0
    setseed $sd
    reset
    alter vhold dc = $vc
    tran 2p 25.6n
    meas tran qb integ i(vhold) from=$&tstart to=$&tstop
    set q_b = "$&qb"
    alterparam skew = 40p
    setseed $sd
    reset
    alter vhold dc = $vc
    tran 2p 25.6n
    meas tran qc integ i(vhold) from=$&tstart to=$&tstop
    let qa = $q_a*1e15/4
    let qb = $q_b*1e15/4
    let qc = qc*1e15/4
    if (qa < 0) & (qb >= 0)
      let spe = -40 + 40*(-qa)/(qb - qa)
      echo "$sd $vc $&qa $&qb $&qc $&spe"
    else
      if (qb < 0) & (qc >= 0)
        let spe = 40*(-qb)/(qc - qb)
        echo "$sd $vc $&qa $&qb $&qc $&spe"
      else
        echo "$sd $vc $&qa $&qb $&qc no zero crossing within 40 ps"
      end
    end
  end
end
.endc
