# NOISE BUDGET
# noise-run takes a corner's model header, its cells (bias, cp, lpf and the oscillator's leaves) and
# its model parameter file, the pump's charge curve (pump_charge.txt of the model bench's blocks
# folder) and the tail ramp's code (tail_code.txt of its tail folder) from NOISE_INPUTS. noise-plot
# draws the budget of a run folder, which can also be the folder that the model bench handed to the
# budget.
NOISE_INPUTS ?= $(BUILD)/noise/inputs_slow
NOISE_RUN ?= $(BUILD)/noise/slow
NOISE_CHANNEL ?= 5

.PHONY: noise-run noise-plot
noise-run: $(DSM_SEQUENCE)
	$(PYTHON) -m dacite_lo.noise --header $(NOISE_INPUTS)/header.spice --netlist $(NOISE_INPUTS)/cells.spice \
	  --params $(NOISE_INPUTS)/params.txt --charge $(NOISE_INPUTS)/pump_charge.txt \
	  --tail $(NOISE_INPUTS)/tail_code.txt --channel $(NOISE_CHANNEL) \
	  --out $(NOISE_RUN)

noise-plot:
	$(PYTHON) -m dacite_lo.noise_plot $(NOISE_RUN) --out doc/img/phase_noise.png
