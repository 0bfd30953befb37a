# Pump layout: decision edges kicked the trim node

Once the comparator had its own row, the trim failed to settle at ss_hot (pump bench, extracted). The first cause was the spine of decision_b, which ran 1 um from the spine of trim over two channels (2.7 fF between them), so every change of decision moved the 2 pF trim node by about 2 mV, against a dither step of about 0.75 mV. The sensing node and the trim node now keep other spines 3 um away.

The trim still failed to settle after that. It climbed in steps of about 0.75 mV for several cycles and then fell by 3 to 4 mV at once, over and over. The integrator's switches (XMSP, XMSN) sat 18 um from their current sources, so their source nodes charge_p and charge_n carried 9.5 and 6.2 fF, and the charge on them reached trim each time a switch turned on. Each switch now sits next to its own current source, which leaves 4.3 and 4.7 fF on those nodes. The trim at ss_hot settles after 1.21 us, and the trimmed mismatch there is 1.31 %.
