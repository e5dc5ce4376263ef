* ==============================================================================
* analysis_op.inc   Held output at a small-signal analysis's own operating point
* ==============================================================================
* The ac and noise analyses solve their own operating point, which option
* keepopinfo keeps as a plot just before the analysis's first plot. Set opback
* to the number of plots between that one and the current plot (1 after ac,
* 2 after noise).

set analysisplot = $curplot
set back1 = none
set back2 = none
foreach name $plots
  strcmp same $name $analysisplot
  if $same = 0
    if $opback = 1
      set analysisop = $back1
    else
      set analysisop = $back2
    end
  end
  set back2 = $back1
  set back1 = $name
end
let analysis_op_error_mv = 1000*abs({$analysisop}.v(voutp) - {$tranplot}.heldtran[0])
print analysis_op_error_mv
if analysis_op_error_mv > 5
  echo "Error: the $analysisplot operating point misses the settled hold by $&analysis_op_error_mv mV"
end
