/* Sasra bring-up driver: reset, configure, start, lock, status, loss of lock and recovery, through the
 * register map (sasra_regs.h). The driver touches the hardware only through the platform's two bus
 * functions, sasra_read and sasra_write; the platform also takes the driver's progress reports
 * (sasra_report), which a driver may ignore.
 *
 * Plain C, built with g++ (the declarations carry C linkage either way). */
#ifndef SASRA_BRINGUP_H
#define SASRA_BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* ---- the platform's part: one bus access each, blocking until the access is done */
uint16_t sasra_read(unsigned addr);
void sasra_write(unsigned addr, uint16_t data);

/* progress reports: the step reached, the status word read there, a line of text */
enum sasra_step {
    SASRA_STEP_START = 1,      /* the driver runs */
    SASRA_STEP_HELD = 2,       /* the loop held in reset (CTRL.RUN = 0) */
    SASRA_STEP_CONFIGURED = 3, /* N and the gains written and read back */
    SASRA_STEP_RUNNING = 4,    /* CTRL.RUN = 1 */
    SASRA_STEP_LOCKED = 5,     /* STATUS.LOCK read */
    SASRA_STEP_WATCHING = 6,   /* status read after lock; watching for a loss */
    SASRA_STEP_LOSS = 7,       /* STATUS.LOSS read */
    SASRA_STEP_CLEARED = 8,    /* CTRL.CLR_STATUS written, STATUS.LOSS read back 0 */
    SASRA_STEP_RELOCKED = 9,   /* STATUS.LOCK read again after the loss */
    SASRA_STEP_DONE = 10,      /* the sequence ended, every step passed */
    SASRA_STEP_FAILED = 15     /* the sequence stopped: see the report's text */
};
void sasra_report(enum sasra_step step, uint16_t status, const char *text);

/* ---- the driver's part */
struct sasra_config {
    unsigned ndiv;                           /* N, 12..18 */
    unsigned alpha_trk, beta_trk;            /* tracking gains, 1..64 */
    unsigned alpha_acq, beta_acq;            /* acquisition (gear) gains, 1..64 */
    unsigned acq_cyc;                        /* gear length, cycles */
};

struct sasra_status {
    uint16_t status;                         /* STATUS */
    unsigned lock, loss, refused, state, band;
    unsigned loss_cnt, integ, code, alpha_eff, beta_eff, step_up, step_dn, search_cnt, hop_cnt, kinv;
};

/* limits of the waits, in status polls (one poll is one bus read) */
struct sasra_limits {
    unsigned lock_polls;                     /* from CTRL.RUN to lock */
    unsigned loss_polls;                     /* watching for a loss of lock after lock */
    unsigned relock_polls;                   /* from the cleared loss to lock */
};

/* Each returns 0 on success, a negative number on failure (and reports SASRA_STEP_FAILED). */
int sasra_check_id(void);
int sasra_hold(void);
int sasra_configure(const struct sasra_config *cfg);
int sasra_start(void);
int sasra_wait_lock(unsigned max_polls, unsigned *polls);
int sasra_wait_loss(unsigned max_polls, unsigned *polls);
int sasra_clear_status(void);
void sasra_read_status(struct sasra_status *st);

/* The whole bring-up: check the ID, hold the loop in reset, configure, start, wait for lock, read the
 * status; then watch for a loss of lock, clear it and wait for lock again. Returns the number of the
 * last step passed (SASRA_STEP_DONE when all passed). */
int sasra_bringup(const struct sasra_config *cfg, const struct sasra_limits *lim);

#ifdef __cplusplus
}
#endif

#endif /* SASRA_BRINGUP_H */
