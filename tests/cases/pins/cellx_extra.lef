VERSION 5.7 ;
MACRO cellx
  CLASS BLOCK ;
  SIZE 1 BY 1 ;
  PIN a
    PORT
      LAYER met1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END a
  PIN y
    PORT
      LAYER met1 ;
        RECT 0.2 0 0.3 0.1 ;
    END
  END y
  PIN vdd
    PORT
      LAYER met1 ;
        RECT 0.6 0 0.7 0.1 ;
    END
  END vdd
  PIN vss
    PORT
      LAYER met1 ;
        RECT 0.4 0 0.5 0.1 ;
    END
  END vss
END cellx
END LIBRARY
