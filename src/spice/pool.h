// ---------------------------------------------------------------------------
// pool.h  worker processes that each own one ngspice session
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <map>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "spice/session.h"

namespace gadrive::spice {

using json = nlohmann::json;

// Runs in the child: the session is open, the handler answers one request.
using Handler = std::function<json(Session&, const json&)>;
using Setup   = std::function<void(Session&)>;

// What a worker spent on one kind of request (the request's "op"), or on
// loading its deck ("load"). Iterations and transient operating points are
// ngspice's own counts; CPU seconds are the worker process's.
struct Cost {
  long   count         = 0;
  long   points        = 0;
  long   iterations    = 0;
  long   transient_ops = 0;
  double cpu_seconds   = 0;

  void add(const Cost& other);
};

Cost   cost_from_json(const json& data);
json   to_json(const Cost& cost);

// A worker is a forked process with its own libngspice, run folder and
// deck. Requests and replies are single JSON lines over a socket pair. The
// process starts with the first request, so an idle worker costs nothing.
class Worker {
 public:
  Worker(std::string name, std::string run_folder, Settings settings, Setup setup,
         Handler handler);
  ~Worker();
  Worker(const Worker&)            = delete;
  Worker& operator=(const Worker&) = delete;

  void send(const json& request);
  json receive();
  json call(const json& request);

  const std::string& name() const { return name_; }
  const std::string& run_folder() const { return run_folder_; }
  int fd() const { return socket_; }

  // what this worker spent, by request kind
  const std::map<std::string, Cost>& costs() const { return costs_; }

 private:
  void start();

  std::string                 name_;
  std::string                 run_folder_;
  Settings                    settings_;
  Setup                       setup_;
  Handler                     handler_;
  int                         socket_ = -1;
  int                         pid_    = -1;
  std::string                 pending_;
  std::string                 last_op_;
  std::map<std::string, Cost> costs_;
};

// Fixed-size pool of worker groups. Every worker of a group loads the same
// deck; a request names its group and runs on any idle worker of it. At
// most `jobs` requests are in flight at once.
class Pool {
 public:
  explicit Pool(int jobs) : jobs_(jobs < 1 ? 1 : jobs) {}

  // A group of `workers` processes. The first runs in run_folder, the others
  // in run_folder-2, run_folder-3 and so on. Returns the group's index.
  size_t add(std::string name, std::string run_folder, Settings settings, Setup setup,
             Handler handler, int workers = 1);
  size_t size() const { return groups_.size(); }
  int    jobs() const { return jobs_; }

  // requests as (group index, request); replies in the same order. A reply
  // with "error" fails the whole batch after every reply is in, naming the
  // worker and its deck.
  std::vector<json> run(const std::vector<std::pair<size_t, json>>& requests);

  // every worker's costs: [{worker, group, op, count, points, ...}]
  json cost_report() const;

 private:
  struct Group {
    std::string                          name;
    std::vector<std::unique_ptr<Worker>> workers;
  };
  int                jobs_;
  std::vector<Group> groups_;
};

// workers a group gets when `jobs` are shared by `groups` groups
int workers_per_group(int jobs, size_t groups);

// the core count, or GADRIVE_JOBS when set
int default_jobs();

}  // namespace gadrive::spice
