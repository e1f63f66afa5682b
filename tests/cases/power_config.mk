export PLATFORM                = kit

# cells the synthesis must not take
export DONT_USE_CELLS          = TINY* *slow_*
export DONT_USE_CELLS          += SCAN*   # scan flops

export OTHER_SETTING           ?= 10
