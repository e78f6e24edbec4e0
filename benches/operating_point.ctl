* OPERATING POINT
* ngspice's own transient fallback is off, so that a stray point restarts from a power-up run instead.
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
  op
  * RAIL CHECK
  let outside = 0
  foreach node $blocknodes
    if v($node) > v(vdd) + 0.1 | v($node) < -0.1
      let outside = outside + 1
    end
  end
  set stray = "$&outside"
  let count = $attempt + 1
  set attempt = "$&count"
end
