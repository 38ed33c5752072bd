/* ----------------------------------------------------------------------------
 * pll_fw.c   Bring-up and supervision of the PLL controller
 * ------------------------------------------------------------------------- */

#include "pll_fw.h"

/* -------------------------------------------------------------- helpers --- */

static void read_results(const struct pll_bus *bus, struct pll_state *state)
{
    state->band        = bus->read(PLL_BAND_OUT);
    state->trim        = bus->read(PLL_TRIM_OUT);
    state->delta_count = (uint16_t)(bus->read(PLL_DC_LOW) | (bus->read(PLL_DC_HIGH) << 8));
    state->code        = bus->read(PLL_CODE);
    state->fail_reason = bus->read(PLL_FAIL);
}

static int ratio_valid(uint8_t n)
{
    return n >= PLL_N_MIN && n <= PLL_N_MAX;
}

static int setup_check(const struct pll_setup *setup)
{
    if (!ratio_valid(setup->n))
        return PLL_BAD_RATIO;
    if (setup->search_log2 > PLL_LOG2_MAX || setup->trim_log2 > PLL_LOG2_MAX)
        return PLL_BAD_SETUP;
    return 0;
}

static uint8_t poll_status(const struct pll_bus *bus, struct pll_state *state)
{
    state->status = bus->read(PLL_STATUS);
    state->polls++;
    return state->status;
}

/* -------------------------------------------------------- configuration --- */
/* N goes last because writing it starts calibration. */

int pll_configure(const struct pll_bus *bus, const struct pll_setup *setup)
{
    int check = setup_check(setup);
    if (check)
        return check;

    bus->write(PLL_CONTROL, 0);
    bus->write(PLL_K_LOW, (uint8_t)(setup->k & 0xff));
    bus->write(PLL_K_HIGH, (uint8_t)(setup->k >> 8));
    bus->write(PLL_WINDOW, (uint8_t)((setup->trim_log2 << 4) | (setup->search_log2 & 0x0f)));
    bus->write(PLL_SETTLE_L, (uint8_t)(setup->settle & 0xff));
    bus->write(PLL_SETTLE_H, (uint8_t)(setup->settle >> 8));
    bus->write(PLL_N, setup->n);
    return 0;
}

/* ---------------------------------------------------------- calibration --- */

int pll_wait_calibration(const struct pll_bus *bus, uint32_t max_polls, struct pll_state *state)
{
    for (uint32_t poll = 0; poll < max_polls; poll++) {
        uint8_t status = poll_status(bus, state);
        if (status & PLL_STATUS_BUSY)
            continue;
        if (status & PLL_STATUS_DONE) {
            read_results(bus, state);
            return (status & PLL_STATUS_FAIL) ? PLL_CAL_FAIL : PLL_LOCKED;
        }
    }
    return PLL_TIMEOUT;
}

int pll_wait_lock(const struct pll_bus *bus, uint32_t max_polls, struct pll_state *state)
{
    for (uint32_t poll = 0; poll < max_polls; poll++) {
        uint8_t status = poll_status(bus, state);
        if (status & PLL_STATUS_FAIL)
            return PLL_CAL_FAIL;
        if (status & PLL_STATUS_LOCK)
            return PLL_LOCKED;
    }
    return PLL_TIMEOUT;
}

static int calibrate_and_lock(const struct pll_bus *bus, uint32_t max_polls, struct pll_state *state)
{
    int result = pll_wait_calibration(bus, max_polls, state);
    if (result != PLL_LOCKED)
        return result;
    return pll_wait_lock(bus, max_polls, state);
}

int pll_bring_up(const struct pll_bus *bus, const struct pll_setup *setup,
                 uint32_t max_polls, struct pll_state *state)
{
    int check = pll_configure(bus, setup);
    if (check)
        return check;
    return calibrate_and_lock(bus, max_polls, state);
}

int pll_recalibrate(const struct pll_bus *bus, uint32_t max_polls, struct pll_state *state)
{
    bus->write(PLL_CONTROL, PLL_CONTROL_START);
    state->recalibrations++;
    return calibrate_and_lock(bus, max_polls, state);
}

int pll_set_ratio(const struct pll_bus *bus, uint8_t n, uint32_t max_polls, struct pll_state *state)
{
    if (!ratio_valid(n))
        return PLL_BAD_RATIO;

    bus->write(PLL_N, n);
    return calibrate_and_lock(bus, max_polls, state);
}

/* ---------------------------------------------------------- supervision --- */
/* A loss of lock stays set in STATUS until calibration starts again or the
 * bit is written with 1, so a slip between two polls is never missed. */

int pll_supervise(const struct pll_bus *bus, uint32_t watch_polls, uint32_t max_polls,
                  uint32_t max_recalibrations, struct pll_state *state)
{
    for (uint32_t poll = 0; poll < watch_polls; poll++) {
        uint8_t status = poll_status(bus, state);
        if (status & PLL_STATUS_FAIL)
            return PLL_CAL_FAIL;
        if (!(status & PLL_STATUS_LOST))
            continue;
        if (state->recalibrations >= max_recalibrations)
            return PLL_LOST;
        int result = pll_recalibrate(bus, max_polls, state);
        if (result != PLL_LOCKED)
            return result;
    }
    return (state->status & PLL_STATUS_LOCK) ? PLL_LOCKED : PLL_TIMEOUT;
}

/* ---------------------------------------------------------- manual mode --- */

int pll_manual(const struct pll_bus *bus, uint8_t band, uint8_t trim, int pfd_en)
{
    if (band > PLL_BAND_MAX || trim > PLL_TRIM_MAX)
        return PLL_BAD_SETUP;

    bus->write(PLL_BAND, band);
    bus->write(PLL_TRIM, trim);
    bus->write(PLL_CONTROL, (uint8_t)(PLL_CONTROL_MANUAL | (pfd_en ? PLL_CONTROL_PFD_EN : 0)));
    return 0;
}
