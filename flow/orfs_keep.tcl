# ==============================================================================
# orfs_keep.tcl  clock gate and enable buffer kept through synthesis
# ==============================================================================

select -assert-mod-count 1 nailna_seq_clock_gate*
select -assert-mod-count 1 nailna_seq_buffer*
setattr -mod -set keep_hierarchy 1 nailna_seq_clock_gate* nailna_seq_buffer*
