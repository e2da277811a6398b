VERSION 5.7 ;
MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.1 0.1 0.2 0.2 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
  END Y
  PIN VPWR
    USE POWER ;
  END VPWR
  OBS
    LAYER li1 ;
  END
END sky130_fd_sc_hd__inv_1
MACRO sky130_fd_sc_hd__nand2_1
  PIN B
  END B
END sky130_fd_sc_hd__nand2_1
END LIBRARY
