* ---------------------------------------------------------------------------
* fixture.spice   common-mode source, source resistance and rated load
* ---------------------------------------------------------------------------
* The bench's source and load are not the channel's, so both are noiseless
* and the input-referred noise is the channel's own.

vcm vcm 0 dc {vcm}
rs  src inp 100 noisy=0
rl  out vcm 10k noisy=0
cl  out vcm 5p
