/* The bring-up driver's platform inside the d_cosim logic (bench bringup): sasra_read and sasra_write
 * carried out by the bus master (sw/bus_master.sv) through DPI. Built with g++.
 *
 * The master calls sasra_dpi_cycle once a reference cycle whenever no transfer is under way. The driver is
 * plain sequential code that blocks in each bus access, so it runs as a coroutine (ucontext) on its own
 * stack: sasra_dpi_cycle switches to the driver, which runs until its next bus access, leaves the request
 * and switches back; the master carries the access out and hands the driver the read data at its next
 * call. A coroutine rather than a thread: the hand-over is a plain function call on one thread, so the
 * order of every access is fixed by the simulation alone (no scheduler, no locks), and the driver's state
 * lives in its own frames as it would on a target.
 *
 * Reports go to standard output (the ngspice log), one line each, with the reference cycle (edges since the
 * bus's reset) at which the report was made and that of the last STATUS read:
 *   "bringup: cycle C step S status 0xSSSS (read at cycle R): text" */
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <ucontext.h>

#include "bringup.h"
#include "sasra_regs.h"

extern "C" {
int sasra_dpi_cycle(int rdata, int cycle);
int sasra_dpi_phase(void);
}

/* the bench's configuration: N = 16 and the map's reset settings (those of the model and the loop bench) */
static const struct sasra_config CONFIG = {16, SASRA_ALPHA_TRK_RESET, SASRA_BETA_TRK_RESET, SASRA_ALPHA_ACQ_RESET,
                                           SASRA_BETA_ACQ_RESET, SASRA_ACQ_CYC_RESET};
/* poll limits (two reference cycles a poll): lock 3000 polls (24 us; the lock-time limit is 10 us); the
 * watch for the bench's forced loss 4000 polls; the relock 3000 */
static const struct sasra_limits LIMITS = {3000, 4000, 3000};

enum { REQ_VALID = 1u << 31, REQ_WRITE = 1u << 30, ADDR_SHIFT = 24 };

static ucontext_t master_ctx, driver_ctx;
static char driver_stack[256 * 1024];
static int started, finished, phase;
static uint32_t request, read_data;
static unsigned cycle_now, status_cycle;

static void driver_main(void)
{
    int last = sasra_bringup(&CONFIG, &LIMITS);
    printf("bringup: cycle %u result %d (%s)\n", cycle_now, last, last == SASRA_STEP_DONE ? "done" : "stopped");
    fflush(stdout);
    finished = 1;
    request = 0;
}   /* returns to master_ctx (uc_link) */

static void to_master(uint32_t req)
{
    request = req;
    swapcontext(&driver_ctx, &master_ctx);
}

uint16_t sasra_read(unsigned addr)
{
    to_master(REQ_VALID | (uint32_t)(addr & 0x3F) << ADDR_SHIFT);
    if (addr == SASRA_STATUS_ADDR)
        status_cycle = cycle_now;   /* the edge that ended the read: its data is the status before that edge */
    return (uint16_t)read_data;
}

void sasra_write(unsigned addr, uint16_t data)
{
    to_master(REQ_VALID | REQ_WRITE | (uint32_t)(addr & 0x3F) << ADDR_SHIFT | data);
}

void sasra_report(enum sasra_step step, uint16_t status, const char *text)
{
    phase = (int)step;
    printf("bringup: cycle %u step %d status 0x%04X (read at cycle %u): %s\n", cycle_now, (int)step, status,
           status_cycle, text);
    fflush(stdout);
}

int sasra_dpi_cycle(int rdata, int cycle)
{
    read_data = (uint32_t)rdata & 0xFFFFu;
    cycle_now = (unsigned)cycle;
    if (finished)
        return 0;
    if (!started) {
        started = 1;
        if (getcontext(&driver_ctx) != 0) {
            printf("bringup: error: getcontext failed\n");
            fflush(stdout);
            finished = 1;
            return 0;
        }
        driver_ctx.uc_stack.ss_sp = driver_stack;
        driver_ctx.uc_stack.ss_size = sizeof driver_stack;
        driver_ctx.uc_link = &master_ctx;
        makecontext(&driver_ctx, driver_main, 0);
    }
    request = 0;
    swapcontext(&master_ctx, &driver_ctx);
    return (int)request;
}

int sasra_dpi_phase(void)
{
    return phase;
}
