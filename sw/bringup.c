/* Sasra bring-up driver (see bringup.h). Only sasra_read and sasra_write reach the hardware; every register
 * and field comes from the generated register map, sasra_regs.h. Built with g++. */
#include "bringup.h"

#include <stdio.h>

#include "sasra_regs.h"

#define FIELD(value, reg, name) (((value) & SASRA_##reg##_##name##_MASK) >> SASRA_##reg##_##name##_SHIFT)

static int failed(const char *what, uint16_t status)
{
    sasra_report(SASRA_STEP_FAILED, status, what);
    return -1;
}

/* a setting written, then read back, then STATUS.REFUSED checked */
static int set_checked(unsigned addr, unsigned value, const char *name)
{
    char text[96];
    uint16_t back, st;
    sasra_write(addr, (uint16_t)value);
    back = sasra_read(addr);
    st = sasra_read(SASRA_STATUS_ADDR);
    if (back != value || FIELD(st, STATUS, REFUSED)) {
        snprintf(text, sizeof text, "%s: wrote %u, read back %u, STATUS.REFUSED %u", name, value, back,
                 (unsigned)FIELD(st, STATUS, REFUSED));
        return failed(text, st);
    }
    return 0;
}

int sasra_check_id(void)
{
    char text[64];
    uint16_t id = sasra_read(SASRA_ID_ADDR);
    if (id != SASRA_ID_VALUE) {
        snprintf(text, sizeof text, "ID reads 0x%04X, not 0x%04X", id, SASRA_ID_VALUE);
        return failed(text, 0);
    }
    return 0;
}

int sasra_hold(void)
{
    uint16_t st;
    sasra_write(SASRA_CTRL_ADDR, 0);
    st = sasra_read(SASRA_STATUS_ADDR);
    if (FIELD(st, STATUS, RUN) || FIELD(st, STATUS, LOCK))
        return failed("the loop does not stop with CTRL.RUN = 0", st);
    sasra_report(SASRA_STEP_HELD, st, "loop held in reset");
    return 0;
}

int sasra_configure(const struct sasra_config *cfg)
{
    char text[128];
    if (cfg->ndiv < SASRA_NDIV_MIN || cfg->ndiv > SASRA_NDIV_MAX)
        return failed("N outside the register's range", 0);
    if (set_checked(SASRA_NDIV_ADDR, cfg->ndiv, "NDIV") || set_checked(SASRA_ALPHA_TRK_ADDR, cfg->alpha_trk, "ALPHA_TRK")
        || set_checked(SASRA_BETA_TRK_ADDR, cfg->beta_trk, "BETA_TRK")
        || set_checked(SASRA_ALPHA_ACQ_ADDR, cfg->alpha_acq, "ALPHA_ACQ")
        || set_checked(SASRA_BETA_ACQ_ADDR, cfg->beta_acq, "BETA_ACQ")
        || set_checked(SASRA_ACQ_CYC_ADDR, cfg->acq_cyc, "ACQ_CYC"))
        return -1;
    snprintf(text, sizeof text, "N %u, tracking gains %u/%u, gear %u/%u for %u cycles", cfg->ndiv, cfg->alpha_trk,
             cfg->beta_trk, cfg->alpha_acq, cfg->beta_acq, cfg->acq_cyc);
    sasra_report(SASRA_STEP_CONFIGURED, sasra_read(SASRA_STATUS_ADDR), text);
    return 0;
}

int sasra_start(void)
{
    uint16_t st;
    sasra_write(SASRA_CTRL_ADDR, SASRA_CTRL_RUN_MASK);
    st = sasra_read(SASRA_STATUS_ADDR);
    if (!FIELD(st, STATUS, RUN))
        return failed("CTRL.RUN does not read back in STATUS", st);
    sasra_report(SASRA_STEP_RUNNING, st, "CTRL.RUN = 1");
    return 0;
}

int sasra_wait_lock(unsigned max_polls, unsigned *polls)
{
    uint16_t st = 0;
    unsigned k;
    for (k = 1; k <= max_polls; k++) {
        st = sasra_read(SASRA_STATUS_ADDR);
        if (FIELD(st, STATUS, LOCK)) {
            *polls = k;
            return 0;
        }
    }
    *polls = max_polls;
    return failed("no lock within the poll limit", st);
}

int sasra_wait_loss(unsigned max_polls, unsigned *polls)
{
    uint16_t st = 0;
    unsigned k;
    for (k = 1; k <= max_polls; k++) {
        st = sasra_read(SASRA_STATUS_ADDR);
        if (FIELD(st, STATUS, LOSS)) {
            *polls = k;
            return 0;
        }
    }
    *polls = max_polls;
    return failed("no loss of lock within the poll limit", st);
}

int sasra_clear_status(void)
{
    uint16_t ctrl = sasra_read(SASRA_CTRL_ADDR), st;
    sasra_write(SASRA_CTRL_ADDR, (uint16_t)(ctrl | SASRA_CTRL_CLR_STATUS_MASK));
    st = sasra_read(SASRA_STATUS_ADDR);
    if (FIELD(st, STATUS, LOSS) || FIELD(st, STATUS, REFUSED))
        return failed("CTRL.CLR_STATUS left a sticky bit set", st);
    return 0;
}

void sasra_read_status(struct sasra_status *st)
{
    st->status = sasra_read(SASRA_STATUS_ADDR);
    st->lock = FIELD(st->status, STATUS, LOCK);
    st->loss = FIELD(st->status, STATUS, LOSS);
    st->refused = FIELD(st->status, STATUS, REFUSED);
    st->state = FIELD(st->status, STATUS, STATE);
    st->band = FIELD(st->status, STATUS, BAND);
    st->loss_cnt = sasra_read(SASRA_LOSS_CNT_ADDR);
    st->integ = sasra_read(SASRA_INTEG_ADDR);
    st->code = sasra_read(SASRA_CODE_ADDR);
    st->alpha_eff = sasra_read(SASRA_ALPHA_EFF_ADDR);
    st->beta_eff = sasra_read(SASRA_BETA_EFF_ADDR);
    st->step_up = sasra_read(SASRA_STEP_UP_ADDR);
    st->step_dn = sasra_read(SASRA_STEP_DN_ADDR);
    st->search_cnt = sasra_read(SASRA_SEARCH_CNT_ADDR);
    st->hop_cnt = sasra_read(SASRA_HOP_CNT_ADDR);
    st->kinv = sasra_read(SASRA_KINV_ADDR);
}

static void describe(const struct sasra_status *s, char *text, unsigned size)
{
    snprintf(text, size,
             "STATUS 0x%04X (lock %u, loss %u, refused %u, state %u, band %u), LOSS_CNT %u, INTEG %u (%.3f codes), "
             "CODE %u, ALPHA_EFF %u, BETA_EFF %u, STEP_UP %u, STEP_DN %u, SEARCH_CNT %u, HOP_CNT %u, KINV %u "
             "(K %.3f %% a code)",
             s->status, s->lock, s->loss, s->refused, s->state, s->band, s->loss_cnt, s->integ, s->integ / 512.0,
             s->code, s->alpha_eff, s->beta_eff, s->step_up, s->step_dn, s->search_cnt, s->hop_cnt, s->kinv,
             s->kinv ? 6400.0 / s->kinv : 0.0);
}

int sasra_bringup(const struct sasra_config *cfg, const struct sasra_limits *lim)
{
    struct sasra_status s;
    unsigned polls, losses;
    char text[400], line[480];

    sasra_report(SASRA_STEP_START, 0, "bring-up starts");
    if (sasra_check_id() || sasra_hold() || sasra_configure(cfg) || sasra_start())
        return SASRA_STEP_FAILED;
    if (sasra_wait_lock(lim->lock_polls, &polls))
        return SASRA_STEP_RUNNING;
    sasra_read_status(&s);
    describe(&s, text, sizeof text);
    snprintf(line, sizeof line, "lock after %u polls; %s", polls, text);
    sasra_report(SASRA_STEP_LOCKED, s.status, line);
    if (!s.lock || s.loss || s.refused) {
        failed("the status read after lock is not locked and clean", s.status);
        return SASRA_STEP_RUNNING;
    }
    losses = s.loss_cnt;
    sasra_report(SASRA_STEP_WATCHING, s.status, "watching STATUS.LOSS");

    if (sasra_wait_loss(lim->loss_polls, &polls))
        return SASRA_STEP_WATCHING;
    sasra_read_status(&s);
    describe(&s, text, sizeof text);
    snprintf(line, sizeof line, "loss of lock after %u polls; %s", polls, text);
    sasra_report(SASRA_STEP_LOSS, s.status, line);
    if (s.loss_cnt <= losses) {
        failed("STATUS.LOSS set but LOSS_CNT did not count", s.status);
        return SASRA_STEP_WATCHING;
    }
    if (sasra_clear_status())
        return SASRA_STEP_LOSS;
    sasra_report(SASRA_STEP_CLEARED, sasra_read(SASRA_STATUS_ADDR), "STATUS.LOSS cleared");

    if (sasra_wait_lock(lim->relock_polls, &polls))
        return SASRA_STEP_CLEARED;
    sasra_read_status(&s);
    describe(&s, text, sizeof text);
    snprintf(line, sizeof line, "lock again after %u polls; %s", polls, text);
    sasra_report(SASRA_STEP_RELOCKED, s.status, line);
    if (!s.lock || s.loss) {
        failed("the status read after relock is not locked and clean", s.status);
        return SASRA_STEP_CLEARED;
    }
    sasra_report(SASRA_STEP_DONE, s.status, "bring-up done");
    return SASRA_STEP_DONE;
}
