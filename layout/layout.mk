# layouts

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout_cells := bias_reference output_buffer input_mirror level_follower offset_servo current_filter
layouts := $(patsubst %,build/layout/%.gds,$(layout_cells))

.PHONY: layout
layout: $(layouts) build/layout/front_end.gds

# Magic runs inside build/layout so that nothing it leaves lands in the tree
build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null > $*.log 2>&1
	@test -s $@ || { echo "$@: Magic wrote no GDS, see build/layout/$*.log"; exit 1; }

# the top reads its leaves as built
front_end_leaves := bias_reference output_buffer input_mirror level_follower current_filter offset_servo
build/layout/front_end.gds: layout/front_end.tcl $(patsubst %,build/layout/%.gds,$(front_end_leaves))
