* {cell}: delvto of {count} loop pairs, {instances} instances in {process}, seed {seed}
.include "{models}"
{switch}
.option seed={seed}
.option gmin={gmin}
.temp 25
{lines}
.control
set numdgt=12
{prints}
quit
.endc
.end
