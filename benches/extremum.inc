* groupstrip: the extremum of a transient signal, interpolated (read in by .include inside .control)
* In:  ex_y     the signal (a vector of the current transient plot)
*      ex_sign  1 for its maximum, -1 for its minimum
*      ex_from, ex_to  the window (s)
*      ex_need  1 when the extremum must lie inside the window (a pulse's peak), 0 when the window's
*               end may hold it (a tail that never turns)
* Out: ex_v     the extremum: the vertex of the parabola through the extreme sample and its two
*               neighbours (the transient's own time points, unequally spaced as they may be)
*      ex_t     its time
*      ex_inside  1 when ex_v is such a vertex
* When the extreme sample has no neighbour on one side, or the three samples bend the wrong way or
* put the vertex outside them (no interior extremum, e.g. a flat or monotonic signal), ex_v and ex_t
* are the extreme sample itself, and with ex_need = 1 an error line fails the run (a pulse that does not
* turn inside its window, or turns the wrong way, has no amplitude) and ex_v is left undefined, so no
* figure is made from it. A window with no sample fails the meas.
let ex_s = ex_sign*ex_y
meas tran ex_t0 max_at ex_s from=$&ex_from to=$&ex_to
let ex_n = length(time)
let ex_i = vector(ex_n)
let ex_d = abs(time - ex_t0)
let ex_k = vecmax((ex_d le vecmin(ex_d))*ex_i)
let ex_v = ex_sign*ex_s[ex_k]
let ex_t = time[ex_k]
let ex_inside = 0
if ex_k > 0
  if ex_k < ex_n - 1
    let ex_a = time[ex_k - 1] - time[ex_k]
    let ex_b = time[ex_k + 1] - time[ex_k]
    let ex_ya = ex_s[ex_k - 1] - ex_s[ex_k]
    let ex_yb = ex_s[ex_k + 1] - ex_s[ex_k]
    let ex_c2 = (ex_ya/ex_a - ex_yb/ex_b)/(ex_a - ex_b)
    let ex_c1 = ex_ya/ex_a - ex_c2*ex_a
    if ex_c2 < 0
      let ex_x = -ex_c1/(2*ex_c2)
      if ex_x >= ex_a
        if ex_x <= ex_b
          let ex_v = ex_sign*(ex_s[ex_k] - ex_c1*ex_c1/(4*ex_c2))
          let ex_t = time[ex_k] + ex_x
          let ex_inside = 1
        end
      end
    end
  end
end
if ex_need > 0
  if ex_inside < 1
    echo "Error: extremum: no turning point inside the window"
    unlet ex_v
  end
end
