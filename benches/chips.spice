* Chip pattern on the carrier amplitude
* The deck sets the control variable chips, and may set idle_time, ahead of
* this file. Each chip steps the amplitude node amp of source vamp at its
* boundary, so start must fall on a carrier zero crossing. A deck that sets
* second_chips as well sends them idle_time after the first chips, with a
* second idle after them, and steps the marker source vmark to 2 at their
* start. The second start falls on a zero crossing only where idle_time and
* chip are whole carrier periods.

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
if $?second_chips
  let second_count = 0
  foreach level $second_chips
    let second_count = second_count + 1
  end
  let size = size + 4 * second_count + 4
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
  let index = index + 2
end

* Send the second chips after the idle, then idle again
if $?second_chips
  let boundary = boundary + $idle_time
  let second_start = boundary
  let points[index] = boundary
  let points[index + 1] = 1
  let index = index + 2
  foreach level $second_chips
    let points[index] = boundary + 1n
    let points[index + 1] = low + (1 - low) * $level
    let points[index + 2] = boundary + chip
    let points[index + 3] = low + (1 - low) * $level
    let index = index + 4
    let boundary = boundary + chip
  end
  let points[index] = boundary + 1n
  let points[index + 1] = 1
  let marks = vector(10)
  let marks[0] = 0
  let marks[1] = 0
  let marks[2] = start
  let marks[3] = 0
  let marks[4] = start + 1n
  let marks[5] = 1
  let marks[6] = second_start
  let marks[7] = 1
  let marks[8] = second_start + 1n
  let marks[9] = 2
  alter @vmark[pwl] = marks
end
alter @vamp[pwl] = points

* Stop just after the last chip, or after the idle
if $?idle_time
  let finish = boundary + $idle_time + 100n
else
  let finish = boundary + 100n
end

* Hand the chips and the chip time to the post script
echo $chips > chips.txt
echo $&chip > chip.txt
if $?second_chips
  echo $second_chips > second_chips.txt
end
.endc
