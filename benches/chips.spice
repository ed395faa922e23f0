* Chip pattern on the carrier amplitude
* The deck sets the control variable chips ahead of this file. Each chip
* steps the amplitude node amp of source vamp at its boundary, so start must
* fall on a carrier zero crossing.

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
let points = vector(4 * count + 4)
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
alter @vamp[pwl] = points

* Stop just after the last chip
let finish = boundary + 100n

* Hand the chips to the post script
echo $chips > chips.txt
.endc
