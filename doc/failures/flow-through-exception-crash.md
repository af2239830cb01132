# A -through exception crashed OpenROAD's timer

**Tried:** under sasra_top, the reset bypass's false path extended to the register block's read data:
`set_false_path -from <849 registers and inputs> -through <code's five nets> -to prdata*` (and the
matching two-cycle path from the bypass's sources).
**Seen:** the floorplan stage ended with signal 11 inside OpenSTA (Sdc::exceptionFromStates, from
Search::seedInputDelayArrival); the same SDC without the -through exceptions ran. Also, `get_ports -quiet
{preload[*]}` stopped the SDC with "stoi" where the top has no port preload (sasra_top ties it).
**Cause:** not traced in OpenROAD; the crash follows the -through exception with long -from lists.
**Fix:** no -through exception: with sasra_top's constant preset and preload the bypass's paths into prdata
are short, and STA at synthesis showed prdata's worst path from paddr with 778 ps to spare, so they stay
timed. Absent ports are looked up by patterns without brackets (`preload*`).
