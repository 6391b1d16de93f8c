# Regulation run from a failed operating point

A regulation run at slow, code 0, read -431.6 mV (`signoff sim`, slow, a trial deck
whose code and enable pins were held through 1 kohm instead of kit buffers). Its log
shows that gmin and source stepping both failed and ngspice fell back to a transient
operating point. The run then started with VOUT at -2.9 mV instead of the 440 mV that
`.ic` asks for, and VREF06 at 31 mV instead of 0.6 V, so the loop spent the run charging
the output. signoff still took the figure, because the post script measured what it
was given.

The same deck with the kit buffers on the pins found the operating point, with VOUT at
440.0 mV and VREF at 439.97 mV at the first time point. The held pins were dropped for
that reason, although they had saved 7 % of the time in a 7 us run.

The post scripts of the regulation and efficiency benches now check that VOUT starts
within 1 mV of the value that the deck sets, and fail otherwise. You should look for
"Transient op started" in the log of any closed-loop run whose figure looks wrong.
