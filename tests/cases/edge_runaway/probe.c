/* ngspice preload that wraps the eval function of every OSDI model it loads and reports, on
   stderr, the first instances whose residuals are not finite and the iterations before them in
   which a terminal passed 20 V after t = 10 us. Only the head of the OSDI 0.3 descriptor is
   declared, up to eval. */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdbool.h>
#include <stdint.h>
#include <stdio.h>
#include <string.h>
#include <sys/mman.h>
#include <unistd.h>

typedef struct {
    char *name;
    char *units;
    char *residual_units;
    uint32_t resist_residual_off, react_residual_off, resist_limit_rhs_off, react_limit_rhs_off;
    bool is_flow;
} Node;

typedef struct {
    void *names, *values, *string_names, *string_values;
    double abstime;
    double *prev_solve, *prev_state, *next_state;
    uint32_t flags;
} SimInfo;

typedef struct {
    char *name;
    uint32_t num_nodes, num_terminals;
    Node *nodes;
    uint32_t num_jacobian_entries;
    void *jacobian_entries;
    uint32_t num_collapsible;
    void *collapsible;
    uint32_t collapsed_offset;
    void *noise_sources;
    uint32_t num_noise_src;
    uint32_t num_params, num_instance_params, num_opvars;
    void *param_opvar;
    uint32_t node_mapping_offset, jacobian_ptr_resist_offset;
    uint32_t num_states, state_idx_off, bound_step_offset, instance_size, model_size;
    void *access, *setup_model, *setup_instance;
    uint32_t (*eval)(void *handle, void *inst, void *model, SimInfo *info);
} Descriptor;

typedef struct { uint32_t kind; char *name; } Handle;

#define MAX_MODELS 8
static Descriptor *models[MAX_MODELS];
static uint32_t (*original[MAX_MODELS])(void *, void *, void *, SimInfo *);
static int model_count;
static long nan_reports, large_reports;

static double residual(void *inst, uint32_t offset)
{
    return offset == UINT32_MAX ? 0.0 : *(double *)((char *)inst + offset);
}

static void report(const char *what, Descriptor *d, void *h, void *inst, SimInfo *info)
{
    uint32_t *map = (uint32_t *)((char *)inst + d->node_mapping_offset);
    fprintf(stderr, "%s %s t=%.9g:", what, ((Handle *)h)->name, info->abstime);
    for (uint32_t i = 0; i < d->num_nodes; i++)
        fprintf(stderr, " %s=%.4g", d->nodes[i].name, info->prev_solve[map[i]]);
    fprintf(stderr, "\n");
}

static uint32_t wrapped(int k, void *h, void *inst, void *model, SimInfo *info)
{
    uint32_t flags = original[k](h, inst, model, info);
    Descriptor *d = models[k];
    uint32_t *map = (uint32_t *)((char *)inst + d->node_mapping_offset);
    bool bad = false;
    double largest = 0.0;
    for (uint32_t i = 0; i < d->num_nodes; i++) {
        if (!isfinite(residual(inst, d->nodes[i].resist_residual_off)) ||
            !isfinite(residual(inst, d->nodes[i].react_residual_off)))
            bad = true;
        largest = fmax(largest, fabs(info->prev_solve[map[i]]));
    }
    if (bad && nan_reports < 3) {
        nan_reports++;
        report("OSDI nan", d, h, inst, info);
    } else if (!bad && largest > 20 && info->abstime > 1e-5 && large_reports < 10) {
        large_reports++;
        report("OSDI runaway", d, h, inst, info);
    }
    return flags;
}

#define WRAP(k) static uint32_t wrap##k(void *h, void *i, void *m, SimInfo *s) { return wrapped(k, h, i, m, s); }
WRAP(0) WRAP(1) WRAP(2) WRAP(3) WRAP(4) WRAP(5) WRAP(6) WRAP(7)
static void *wrappers[MAX_MODELS] = {wrap0, wrap1, wrap2, wrap3, wrap4, wrap5, wrap6, wrap7};

void *dlopen(const char *file, int flags)
{
    static void *(*real_dlopen)(const char *, int);
    if (!real_dlopen)
        real_dlopen = dlsym(RTLD_NEXT, "dlopen");
    void *library = real_dlopen(file, flags);
    if (!library || !file || !strstr(file, ".osdi"))
        return library;

    Descriptor *descriptors = dlsym(library, "OSDI_DESCRIPTORS");
    uint32_t *count = dlsym(library, "OSDI_NUM_DESCRIPTORS");
    long page = sysconf(_SC_PAGESIZE);
    for (uint32_t i = 0; descriptors && count && i < *count && model_count < MAX_MODELS; i++) {
        Descriptor *d = &descriptors[i];
        mprotect((void *)((uintptr_t)&d->eval & ~(uintptr_t)(page - 1)), 2 * page, PROT_READ | PROT_WRITE);
        models[model_count] = d;
        original[model_count] = d->eval;
        d->eval = wrappers[model_count];
        model_count++;
    }
    return library;
}
