MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END sky130_fd_sc_hd__inv_1
MACRO sky130_fd_sc_hd__buf_2
  CLASS CORE ;
END sky130_fd_sc_hd__buf_2
