* OPERATING POINT
* ngspice's own transient fallback is off, so that a point that fails or strays restarts from a power-up run instead.
optran 1 1 1 0 1u 0
set attempt = 0
set stray = 1
while $stray > 0 & $attempt < 2
  * RESTART FROM POWER-UP
  * Under uic ngspice starts a transient from the nodesets, so they go to zero for the power-up run and then to
  * its end. Each reset undoes alter, so every setting of the list hold is applied again after it.
  if $attempt > 0
    let count = $restarts + 1
    set restarts = "$&count"
    alterparam state_scale = 0
    reset
    if $?hold
      foreach setting $hold
        alter $setting
      end
    end
    tran 1u 500u uic
    let last = length(time) - 1
    let index = 0
    foreach node $blocknodes
      let end = v($node)[last]
      alterparam state$&index = $&end
      let index = index + 1
    end
    alterparam state_scale = 1
    reset
  end
  if $?hold
    foreach setting $hold
      alter $setting
    end
  end
  set plotted = $#plots
  op
  * RAIL CHECK
  * A failed op makes no plot and counts as a stray point. benches/rails.py reads every node of the block from the
  * op's raw file, whatever its name, and answers with two words, so that an empty answer is not taken for a count.
  * ngspice lowercases a command's words but not a quoted echo, so the call goes through a script that echo writes,
  * and signoff writes the project's path for $ROOT.
  set outside = ( outside 1 )
  if $#plots > $plotted
    write rails.raw
    echo "python3 '$ROOT/benches/rails.py' rails.raw" > rails.sh
    set outside = ( `sh rails.sh` )
    if $#outside <> 2
      echo "the rail check could not read the operating point, so the run is void"
      quit 1
    end
  end
  set stray = $outside[2]
  let count = $attempt + 1
  set attempt = "$&count"
end
* A point that still fails voids the whole run, so that no row is judged on the points left.
if $stray > 0
  echo "the operating point failed or left the rails after a restart from power-up, so the run is void"
  quit 1
end
