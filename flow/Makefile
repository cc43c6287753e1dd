# kd_top through the stock OpenROAD flow (asap7) into WORK, stage by stage.
#   make -C flow WORK=../build/hand/flow/orfs all
# Every stage writes under WORK only; the flow's scripts and platform stay in $(FLOW_HOME).
FLOW_HOME ?= /opt/orfs/flow
WORK      ?= ../build/hand/flow/orfs
CORES     ?= 2

here := $(abspath .)
work := $(abspath $(WORK))
orfs := $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(here)/config.mk \
        WORK_HOME=$(work) FLOW_VARIANT=base NUM_CORES=$(CORES)
results := $(work)/results/asap7/kd_top/base
reports := $(work)/reports/asap7/kd_top/base
logs    := $(work)/logs/asap7/kd_top/base
libs = $(shell $(orfs) -s print-$(1)_LIB_FILES | sed 's/^[A-Z_]*: //')

.PHONY: all synth check floorplan place cts route final sta gds clean

all: synth check floorplan place cts route final sta

synth floorplan place cts route:
	$(orfs) $@

# the routed design with its fill, written as 6_final.odb with its extracted SPEF
final:
	$(orfs) $(logs)/6_report.log

# the netlist just synthesised, timed with the SDC at the slow corner:
# unclocked register clock pins and unconstrained endpoints
check:
	mkdir -p $(reports)
	cd $(reports) && KD_SDC=$(here)/kd_top.sdc KD_ODB=$(results)/1_synth.odb KD_LIBS="$(call libs,SLOW)" \
	  openroad -no_init -exit -threads $(CORES) $(here)/early_check.tcl 2>&1 | tee $(reports)/kd_early_check.log

# the final timing, one corner's Liberty at a time
sta:
	cd $(reports) && KD_SDC=$(here)/kd_top.sdc KD_ODB=$(results)/6_final.odb KD_SPEF=$(results)/6_final.spef \
	  KD_CORNER=slow KD_LIBS="$(call libs,SLOW)" openroad -no_init -exit -threads $(CORES) $(here)/final_sta.tcl > kd_sta_slow.log 2>&1
	cd $(reports) && KD_SDC=$(here)/kd_top.sdc KD_ODB=$(results)/6_final.odb KD_SPEF=$(results)/6_final.spef \
	  KD_CORNER=fast KD_LIBS="$(call libs,FAST)" openroad -no_init -exit -threads $(CORES) $(here)/final_sta.tcl > kd_sta_fast.log 2>&1

clean:
	rm -rf $(work)

# the final GDS of a finished run, for the layout plot (flow/plot_layout.py) only
gds:
	@test -f $(results)/6_final.odb || { echo "no routed run in $(work): run the flow first"; exit 1; }
	$(orfs) gds
