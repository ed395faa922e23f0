* Chip pattern on the carrier amplitude
* The deck sets the control variable chips, and may set idle_time, ahead of
* this file. Each chip steps the amplitude node amp of source vamp at its
* boundary, so start must fall on a carrier zero crossing.

.csparam start={start}
.csparam chip={chip}
.csparam low={low}

.control
* Count the chips
let count = 0
foreach level $chips
  let count = count + 1
end

* Step the amplitude at each boundary, unmodulated before the first chip
* and, where the deck sets idle_time, for that long after the last
let size = 4 * count + 4
if $?idle_time
  let size = size + 2
end
let points = vector(size)
let points[0] = 0
let points[1] = 1
let points[2] = start
let points[3] = 1
let index = 4
let boundary = start
foreach level $chips
  let points[index] = boundary + 1n
  let points[index + 1] = low + (1 - low) * $level
  let points[index + 2] = boundary + chip
  let points[index + 3] = low + (1 - low) * $level
  let index = index + 4
  let boundary = boundary + chip
end
if $?idle_time
  let points[index] = boundary + 1n
  let points[index + 1] = 1
end
alter @vamp[pwl] = points

* Stop just after the last chip, or after the idle
if $?idle_time
  let finish = boundary + $idle_time + 100n
else
  let finish = boundary + 100n
end

* Hand the chips to the post script
echo $chips > chips.txt
.endc
