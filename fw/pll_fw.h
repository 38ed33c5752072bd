/* ----------------------------------------------------------------------------
 * pll_fw.h   Bring-up and supervision of the PLL controller
 * ------------------------------------------------------------------------- */

#ifndef PLL_FW_H
#define PLL_FW_H

#include <stdint.h>

/* ------------------------------------------------------------ registers --- */

enum pll_register {
    PLL_N        = 0x0,
    PLL_K_LOW    = 0x1,
    PLL_K_HIGH   = 0x2,
    PLL_WINDOW   = 0x3,
    PLL_SETTLE_L = 0x4,
    PLL_SETTLE_H = 0x5,
    PLL_BAND     = 0x6,
    PLL_TRIM     = 0x7,
    PLL_CONTROL  = 0x8,
    PLL_STATUS   = 0x9,
    PLL_BAND_OUT = 0xA,
    PLL_TRIM_OUT = 0xB,
    PLL_DC_LOW   = 0xC,
    PLL_DC_HIGH  = 0xD,
    PLL_CODE     = 0xE,
    PLL_FAIL     = 0xF
};

#define PLL_CONTROL_START   0x01u
#define PLL_CONTROL_MANUAL  0x02u
#define PLL_CONTROL_PFD_EN  0x04u

#define PLL_STATUS_LOCK     0x01u
#define PLL_STATUS_LOST     0x02u
#define PLL_STATUS_DONE     0x04u
#define PLL_STATUS_FAIL     0x08u
#define PLL_STATUS_BUSY     0x10u
#define PLL_STATUS_REFUSED  0x20u

/* Out-of-range writes are refused by the logic and set PLL_STATUS_REFUSED.
 * Writing 1 to a sticky STATUS bit (lost, refused) clears it. */
#define PLL_N_MIN           24u
#define PLL_N_MAX           32u
#define PLL_LOG2_MAX        14u
#define PLL_BAND_MAX        63u
#define PLL_TRIM_MAX        31u

/* ---------------------------------------------------------------- types --- */

typedef uint8_t (*pll_read_fn)(uint8_t address);
typedef void (*pll_write_fn)(uint8_t address, uint8_t data);

struct pll_bus {
    pll_read_fn  read;
    pll_write_fn write;
};

struct pll_setup {
    uint8_t  n;
    uint16_t k;
    uint8_t  search_log2;
    uint8_t  trim_log2;
    uint16_t settle;
};

struct pll_state {
    uint8_t  status;
    uint8_t  band;
    uint8_t  trim;
    uint16_t delta_count;
    uint8_t  code;
    uint8_t  fail_reason;
    uint32_t polls;
    uint32_t recalibrations;
};

enum pll_result {
    PLL_LOCKED    = 0,
    PLL_CAL_FAIL  = 1,
    PLL_TIMEOUT   = 2,
    PLL_LOST      = 3,
    PLL_BAD_RATIO = 4,
    PLL_BAD_SETUP = 5
};

/* ------------------------------------------------------------ functions --- */
/* Every function that takes N returns PLL_BAD_RATIO for N outside 24 to 32,
 * and pll_configure and pll_manual return PLL_BAD_SETUP for a window above
 * 2^14, a band above 63 or a trim code above 31. Either is returned before
 * any bus access. pll_configure and pll_manual return 0 otherwise. */

int  pll_configure(const struct pll_bus *bus, const struct pll_setup *setup);
int  pll_wait_calibration(const struct pll_bus *bus, uint32_t max_polls, struct pll_state *state);
int  pll_wait_lock(const struct pll_bus *bus, uint32_t max_polls, struct pll_state *state);
int  pll_bring_up(const struct pll_bus *bus, const struct pll_setup *setup,
                  uint32_t max_polls, struct pll_state *state);
int  pll_recalibrate(const struct pll_bus *bus, uint32_t max_polls, struct pll_state *state);
int  pll_set_ratio(const struct pll_bus *bus, uint8_t n, uint32_t max_polls, struct pll_state *state);
int  pll_supervise(const struct pll_bus *bus, uint32_t watch_polls, uint32_t max_polls,
                   uint32_t max_recalibrations, struct pll_state *state);
int  pll_manual(const struct pll_bus *bus, uint8_t band, uint8_t trim, int pfd_en);

#endif
